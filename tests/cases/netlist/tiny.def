VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 3780 ) ;
COMPONENTS 1 ;
    - u_inv sg13g2_inv_1 + PLACED ( 1440 0 ) N ;
END COMPONENTS
PINS 2 ;
    - A + NET A + DIRECTION INPUT + USE SIGNAL
      + LAYER Metal3 ( -360 -100 ) ( 360 100 )
      + PLACED ( 400 1890 ) N ;
    - Y[0] + NET Y[0] + DIRECTION OUTPUT + USE SIGNAL
      + LAYER Metal3 ( -360 -100 ) ( 360 100 )
      + PLACED ( 4400 1890 ) N ;
END PINS
NETS 2 ;
    - A ( PIN A ) ( u_inv A ) + USE SIGNAL ;
    - Y[0] ( PIN Y[0] ) ( u_inv Y ) + USE SIGNAL ;
END NETS
END DESIGN
