# ============================================================================
# tapcell.lef         one-metal technology, site and tap
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
  SPACING 0.18 ;
END Metal1

SITE ipcalm_site
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END ipcalm_site

MACRO ipcalm_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ipcalm_site ;
END ipcalm_tap_1

END LIBRARY
