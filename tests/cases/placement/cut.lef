# written here: ltg_ring cut off before its END line
VERSION 5.7 ;
MACRO ltg_ring
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 386.400 BY 8.160 ;
