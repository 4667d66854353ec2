# ============================================================================
# array.def           via arrays reaching into logic cells
# ============================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN array ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 30720 15120 ) ;
ROW row_0 core 0 0 N DO 64 BY 1 STEP 480 0 ;
ROW row_1 core 0 7560 FS DO 64 BY 1 STEP 480 0 ;
VIAS 1 ;
 - via1_2x3 + VIARULE via1_array + CUTSIZE 190 190 + LAYERS Metal1 Via1 Metal2 + CUTSPACING 290 290 + ENCLOSURE 10 50 5 50 + ROWCOL 2 3 ;
END VIAS
COMPONENTS 6 ;
 - t0 tap + FIXED ( 0 0 ) N ;
 - u0 logic + PLACED ( 3840 0 ) N ;
 - u1 logic + PLACED ( 11520 0 ) N ;
 - t1 tap + FIXED ( 15360 0 ) N ;
 - u2 logic + PLACED ( 0 7560 ) FS ;
 - t2 tap + FIXED ( 3840 7560 ) FS ;
END COMPONENTS
SPECIALNETS 2 ;
 - VDD ( * VDD ) + USE POWER
   + ROUTED Metal2 0 + SHAPE STRIPE ( 3000 11000 ) via1_2x3 ;
 - VSS ( * VSS ) + USE GROUND
   + ROUTED Metal2 0 + SHAPE STRIPE ( 1000 5000 ) via1 DO 3 BY 1 STEP 1500 0 ;
END SPECIALNETS
END DESIGN
