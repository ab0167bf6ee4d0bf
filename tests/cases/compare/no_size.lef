VERSION 5.8 ;

MACRO HV_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE jigsaw_hv ;
END HV_INV_X1

END LIBRARY
