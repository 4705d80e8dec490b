VERSION 5.7 ;

MACRO demo_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END demo_nosize

MACRO demo_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END demo_inv

END LIBRARY
