VERSION 5.8 ;
DESIGN block_sum_bit ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60480 15120 ) ;
ROW ROW_0 CoreSite 0 0 N DO 126 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 126 BY 1 STEP 480 0 ;
ROW ROW_2 CoreSite 0 7560 N DO 126 BY 1 STEP 480 0 ;
ROW ROW_3 CoreSite 0 11340 FS DO 126 BY 1 STEP 480 0 ;
COMPONENTS 18 ;
    - TAP_0 atslice_tap_1 + FIXED ( 0 0 ) N ;
    - TAP_1 atslice_tap_1 + FIXED ( 14880 0 ) N ;
    - TAP_2 atslice_tap_1 + FIXED ( 29760 0 ) N ;
    - TAP_3 atslice_tap_1 + FIXED ( 44640 0 ) N ;
    - TAP_4 atslice_tap_1 + FIXED ( 59520 0 ) N ;
    - TAP_5 atslice_tap_1 + FIXED ( 14880 3780 ) FS ;
    - TAP_6 atslice_tap_1 + FIXED ( 44640 3780 ) FS ;
    - TAP_7 atslice_tap_1 + FIXED ( 0 7560 ) N ;
    - TAP_8 atslice_tap_1 + FIXED ( 29760 7560 ) N ;
    - TAP_9 atslice_tap_1 + FIXED ( 59520 7560 ) N ;
    - TAP_10 atslice_tap_1 + FIXED ( 0 11340 ) FS ;
    - TAP_11 atslice_tap_1 + FIXED ( 14880 11340 ) FS ;
    - TAP_12 atslice_tap_1 + FIXED ( 29760 11340 ) FS ;
    - TAP_13 atslice_tap_1 + FIXED ( 44640 11340 ) FS ;
    - TAP_14 atslice_tap_1 + FIXED ( 59520 11340 ) FS ;
    - sum_bit_0.reg_s atslice_tsdff_1 + PLACED ( 15840 3780 ) FS ;
    - sum_bit_0.delay atslice_tsdly_1 + PLACED ( 960 7560 ) N ;
    - reg_ci sg13g2_dfrbpq_1 + PLACED ( 30720 7560 ) N ;
END COMPONENTS
END DESIGN
