VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE st_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.46 BY 5.44 ;
END st_dbl

END LIBRARY
