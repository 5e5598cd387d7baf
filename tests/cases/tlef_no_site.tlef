# tlef_no_site.tlef : routing layers but no unithd site
VERSION 5.7 ;
SITE otherhd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END otherhd
LAYER li1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.46 0.34 ;
  OFFSET 0.23 0.17 ;
  WIDTH 0.17 ;
END li1
