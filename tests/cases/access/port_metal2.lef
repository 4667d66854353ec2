# ============================================================================
# port_metal2.lef     pin with a Metal2 port over one of its points
# ============================================================================

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_port_metal2
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.155 0.865 1.365 ;
        RECT 0.615 1.155 0.825 1.825 ;
      LAYER Metal2 ;
        RECT 0.62 1.63 0.82 3 ;
    END
  END A
END case_port_metal2

END LIBRARY
