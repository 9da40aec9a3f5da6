VERSION 5.7 ;
MACRO case_inv_1
  CLASS CORE ;
  SIZE 4.800 BY 3.780 ;
  SITE CoreSite ;
END case_inv_1
MACRO case_wide_1
  CLASS CORE ;
  SIZE 9.120 BY 3.780 ;
END case_wide_1
END LIBRARY
