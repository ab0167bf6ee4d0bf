VERSION 5.8 ;

MACRO HV_TAP
  CLASS CORE WELLTAP ;
  SIZE 0.960 BY 7.560 ;
END HV_TAP

MACRO HV_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE jigsaw_hv ;
END HV_INV_X1

END LIBRARY
