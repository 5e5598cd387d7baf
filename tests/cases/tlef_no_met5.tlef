# tlef_no_met5.tlef : all routing layers but met5
VERSION 5.7 ;
SITE unithd
  SIZE 0.46 BY 2.72 ;
END unithd
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 ;
  OFFSET 0.23 ;
  WIDTH 0.17 ;
END li1
LAYER met1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.34 ;
  OFFSET 0.17 ;
  WIDTH 0.14 ;
END met1
LAYER met2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 ;
  OFFSET 0.23 ;
  WIDTH 0.14 ;
END met2
LAYER met3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.68 ;
  OFFSET 0.34 ;
  WIDTH 0.3 ;
END met3
LAYER met4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.92 ;
  OFFSET 0.46 ;
  WIDTH 0.3 ;
END met4
