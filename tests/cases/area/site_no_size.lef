VERSION 5.8 ;

SITE bbs8t
  CLASS CORE ;
  SYMMETRY Y ;
END bbs8t

END LIBRARY
