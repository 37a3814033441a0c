# Tapless test masters for the tap-reach cases; only their sizes are read.
VERSION 5.8 ;

MACRO case_wide40
  CLASS CORE ;
  SIZE 19.2 BY 3.78 ;
END case_wide40

MACRO case_reach_inside
  CLASS CORE ;
  SIZE 7.16 BY 3.78 ;
END case_reach_inside

MACRO case_reach_past
  CLASS CORE ;
  SIZE 7.165 BY 3.78 ;
END case_reach_past

MACRO case_near
  CLASS CORE ;
  SIZE 3.84 BY 3.78 ;
END case_near

MACRO case_gap14
  CLASS CORE ;
  SIZE 14.04 BY 3.78 ;
END case_gap14

MACRO case_gap13
  CLASS CORE ;
  SIZE 13.56 BY 3.78 ;
END case_gap13

END LIBRARY
