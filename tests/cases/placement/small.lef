# written here: ltg_dcell with an outline smaller than its layout
VERSION 5.7 ;
MACRO ltg_dcell
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY 8.160 ;
END ltg_dcell
END LIBRARY
