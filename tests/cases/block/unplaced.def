# ============================================================================
# unplaced.def        logic cell left unplaced
# ============================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN unplaced ;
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
 - u1 logic + UNPLACED ;
 - t1 tap + FIXED ( 15360 0 ) N ;
 - u2 logic + PLACED ( 0 7560 ) FS ;
 - t2 tap + FIXED ( 3840 7560 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
 - VDD ( * VDD ) + USE POWER
   + ROUTED Metal2 0 + SHAPE STRIPE ( 1920 3780 ) via1 ;
END SPECIALNETS
END DESIGN
