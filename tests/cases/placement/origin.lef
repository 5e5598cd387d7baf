# written here: an origin off 0 0
VERSION 5.7 ;
MACRO ltg_dcell
  CLASS BLOCK ;
  ORIGIN 0.000 -0.500 ;
  SIZE 25.760 BY 8.160 ;
END ltg_dcell
END LIBRARY
