# ============================================================================
# good.lef            read cases, minimum pin and L polygon
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_other
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  PIN Z
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2 0.7 2.2 ;
    END
  END Z
END case_other

MACRO case_access
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_access 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ipcalm_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.865 1.365 ;
        POLYGON 0.615 1.155 0.825 1.155 0.825 1.825 0.615 1.825 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 1.115 2.035 1.755 2.035 1.755 2.245 1.285 2.245 1.285 2.905 1.115 2.905 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.06 1.92 8.06 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 1.92 0.5 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 3 1.7 3.16 ;
    LAYER Via1 ;
      RECT 1.105 2.965 1.295 3.155 ;
    LAYER Metal2 ;
      RECT 1.1 2.92 1.3 7.56 ;
    LAYER Metal3 ;
      RECT 0 0 1.92 7.56 ;
  END
  PROPERTY CatenaDesignType "deviceLevel" ;
END case_access

MACRO case_shifted
  CLASS CORE ;
  ORIGIN 0.48 0 ;
  SIZE 0.96 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT -0.4 1.2 0.1 1.4 ;
    END
  END A
END case_shifted

END LIBRARY
