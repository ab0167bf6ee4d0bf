VERSION 5.8 ;

MACRO TINY_XOR2
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 3.000 ;
END TINY_XOR2

END LIBRARY
