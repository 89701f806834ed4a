# merge_cell: the cell of merge.def
VERSION 5.8 ;
MACRO cellA
  CLASS CORE ;
  FOREIGN cellA ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 2.72 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.1 1.0 0.3 1.3 ;
    END
  END A
END cellA
END LIBRARY
