# Site of epoch-trim's double-height cells: VSS at y = 0 and 7.56, VDD at 3.78.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ep_DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END ep_DoubleSite

END LIBRARY
