VERSION 5.8 ;

MACRO case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SYMMETRY X Y ;
  SITE bbs8t ;
END case

END LIBRARY
