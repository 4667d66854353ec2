# ============================================================================
# unparsed.lef        refused macros, one fault each
# ============================================================================

VERSION 5.8 ;

MACRO case_macro
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  CELLHEIGHT 7.56 ;
END case_macro

MACRO case_pin
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    CAPACITANCE 0.002 ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.7 1.4 ;
    END
  END A
END case_pin

MACRO case_port
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.2 0.7 1.4 ;
        CIRCLE 0.4 1.3 0.1 ;
    END
  END A
END case_port

MACRO case_slanted
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  OBS
    LAYER Metal2 ;
      POLYGON 0.2 1.2 0.7 1.2 0.9 1.7 0.2 1.7 ;
  END
END case_slanted

MACRO case_offgrid
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
  OBS
    LAYER Metal1 ;
      RECT 0.2 1.2 0.7005 1.4 ;
  END
END case_offgrid

MACRO case_unended
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
