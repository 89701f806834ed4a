# abstract: write_abstract_lef output with a VIA rule on PIN VPWR
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

VIA blk_via2_3_260_480_1_1_320_320
  VIARULE M1M2_PR ;
  CUTSIZE 0.15 0.15 ;
  LAYERS met1 via met2 ;
END blk_via2_3_260_480_1_1_320_320

MACRO blk
  FOREIGN blk 0 0 ;
  CLASS BLOCK ;
  SIZE 10 BY 10 ;
  PIN VPWR
    USE POWER ;
    DIRECTION INOUT ;
    PORT
      LAYER met1 ;
        RECT  1 2 9 2.48 ;
      VIA 5 2.24 blk_via2_3_260_480_1_1_320_320 ;
    END
  END VPWR
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT  9.2 5 10 5.3 ;
    END
  END a
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met5 ;
        RECT  0 6 10 7.6 ;
    END
  END KAPWR
  OBS
    LAYER met1 ;
     RECT  0 0 10 10 ;
  END
END blk
END LIBRARY
