# lefpins test cell, as Magic's lef write gives it
VERSION 5.7 ;
MACRO cell
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.270 1.300 ;
      LAYER met1 ;
        RECT 0.050 1.100 0.340 1.240 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.600 1.000 0.770 1.300 ;
    END
  END B
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 1.000 1.600 1.170 2.300 ;
      LAYER met1 ;
        RECT 0.900 2.070 1.300 2.330 ;
      LAYER met2 ;
        RECT 1.000 0.550 1.260 2.170 ;
    END
  END KAPWR
  OBS
      LAYER met1 ;
        RECT 0.500 0.400 0.800 0.700 ;
  END
END cell
END LIBRARY
