VERSION 5.7 ;
MACRO case_inv_1
  CLASS CORE ;
  SIZE 4.800 3.780 ;
END case_inv_1
END LIBRARY
