VERSION 5.8 ;
DESIGN taps_near_left ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 CoreSite 0 0 N DO 32 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - TAP_0 atslice_tap_1 + FIXED ( 0 0 ) N ;
    - TAP_1 atslice_tap_1 + FIXED ( 14400 0 ) N ;
    - cell case_near + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
