# Hand-written technology LEF case: Via1 vias in the platform's form

LAYER Via1
  TYPE CUT ;
END Via1

Via Via1_XX DEFAULT
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.145 -0.1 0.145 0.1 ;
  END Via1_XX

Via Via1_YY DEFAULT
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.145 ;
    LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
    LAYER Metal2 ;
      RECT -0.1 -0.145 0.1 0.145 ;
  END Via1_YY

VIA Via1_2cut DEFAULT
  LAYER Metal1 ;
      RECT -0.105 -0.145 0.105 0.555 ;
  LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Via1 ;
      RECT -0.095 0.315 0.095 0.505 ;
  LAYER Metal2 ;
      RECT -0.1 -0.155 0.1 0.565 ;
END Via1_2cut

Via Via2_XX DEFAULT
  LAYER Metal2 ;
      RECT -0.145 -0.105 0.145 0.105 ;
    LAYER Via2 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  END Via2_XX
