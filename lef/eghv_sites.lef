# Written by lef/sites.tcl from spec/eghv.tcl; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE eghv_sc
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.780 ;
END eghv_sc

SITE eghv_dbl
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END eghv_dbl

END LIBRARY
