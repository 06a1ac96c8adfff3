VERSION 5.8 ;

MACRO case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
END case

END LIBRARY
