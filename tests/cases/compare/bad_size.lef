VERSION 5.8 ;

MACRO HV_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY ;
  SITE jigsaw_hv ;
END HV_INV_X1

END LIBRARY
