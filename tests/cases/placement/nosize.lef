# written here: a SIZE line with no height
VERSION 5.7 ;
MACRO ltg_dcell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY ;
END ltg_dcell
END LIBRARY
