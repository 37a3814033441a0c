VERSION 5.8 ;
DESIGN taps_end_row ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 126 BY 1 STEP 480 0 ;
COMPONENTS 9 ;
    - TAP_0 atslice_tap_1 + FIXED ( 0 0 ) N ;
    - TAP_1 atslice_tap_1 + FIXED ( 15000 0 ) N ;
    - TAP_2 atslice_tap_1 + FIXED ( 30000 0 ) N ;
    - TAP_3 atslice_tap_1 + FIXED ( 45000 0 ) N ;
    - TAP_4 atslice_tap_1 + FIXED ( 59520 0 ) N ;
    - cell_0 case_gap14 + PLACED ( 960 0 ) N ;
    - cell_1 case_gap14 + PLACED ( 15960 0 ) N ;
    - cell_2 case_gap14 + PLACED ( 30960 0 ) N ;
    - cell_3 case_gap13 + PLACED ( 45960 0 ) N ;
END COMPONENTS
END DESIGN
