VERSION 5.8 ;
DESIGN taps_reach_past ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - TAP_0 atslice_tap_1 + FIXED ( 0 0 ) N ;
    - cell case_reach_past + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
