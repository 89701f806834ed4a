# figures: a small routed block for hand-worked figures
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN fig ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
ROW ROW_0 unithd 400 1000 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 400 3720 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - u1 big + PLACED ( 400 1000 ) N ;
    - u2 small + PLACED ( 2240 1000 ) N ;
    - f1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 3160 1000 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - KAPWR ( * KAPWR ) + USE POWER
      + ROUTED met2 720 + SHAPE STRIPE ( 500 0 ) ( 500 8000 )
      NEW met5 1600 + SHAPE STRIPE ( 0 4000 ) ( 10000 4000 )
      NEW met4 0 + SHAPE STRIPE ( 500 4000 ) via5_6_720_1600_1_1_1600_1600
      NEW met1 480 + SHAPE FOLLOWPIN ( 400 1000 ) ( 9600 1000 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( u1 A ) ( u2 A ) + USE SIGNAL
      + ROUTED met1 ( 1000 1500 ) ( 3000 * )
      NEW met2 ( 3000 1500 ) ( * 4500 )
      NEW li1 ( 1000 1500 ) L1M1_PR_MR
      NEW met1 ( 3000 1500 ) RECT ( -70 -70 70 70 ) ;
    - b ( u2 B ) + USE SIGNAL
      + ROUTED met3 ( 2500 2000 ) ( 4000 * 0 ) ;
END NETS
END DESIGN
