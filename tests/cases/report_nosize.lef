VERSION 5.7 ;
MACRO report_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
  END A
END report_nosize
END LIBRARY
