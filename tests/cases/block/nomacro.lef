# nomacro: a SITE and no MACRO
VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
END LIBRARY
