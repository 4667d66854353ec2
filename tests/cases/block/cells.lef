# ============================================================================
# cells.lef           two-metal technology, a logic cell and a tap
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

# ----------------------------------------------------------------------------
# Layers and vias
# ----------------------------------------------------------------------------

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  WIDTH 0.16 ;
  SPACING 0.18 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  SPACING 0.22 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal2

VIA via1 DEFAULT
  LAYER Metal1 ;
    RECT -0.200 -0.200 0.200 0.200 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
    RECT -0.150 -0.200 0.150 0.200 ;
END via1

VIARULE via1_array GENERATE
  LAYER Metal1 ;
    ENCLOSURE 0.01 0.05 ;
  LAYER Metal2 ;
    ENCLOSURE 0.005 0.05 ;
  LAYER Via1 ;
    RECT -0.095 -0.095 0.095 0.095 ;
    SPACING 0.48 BY 0.48 ;
END via1_array

# ----------------------------------------------------------------------------
# Site and cells
# ----------------------------------------------------------------------------

SITE core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END core

MACRO logic
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.00 3.70 1.50 3.86 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 7.06 3.84 8.06 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.50 3.84 0.50 ;
    END
  END VSS
END logic

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE core ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 7.06 3.84 8.06 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.00 -0.50 3.84 0.50 ;
    END
  END VSS
END tap

END LIBRARY
