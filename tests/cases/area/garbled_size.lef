VERSION 5.8 ;

MACRO case
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44O BY 3.360 ;
  SYMMETRY X Y ;
  SITE bbs8t ;
END case

END LIBRARY
