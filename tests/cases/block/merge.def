# merge: one cell and one met3 pin
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5000 5000 ) ;
COMPONENTS 1 ;
    - u1 cellA + PLACED ( 1000 1000 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met3 ( -150 -150 ) ( 150 150 )
        + PLACED ( 4850 2500 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) + USE SIGNAL ;
END NETS
END DESIGN
