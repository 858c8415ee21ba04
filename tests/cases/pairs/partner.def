VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs_partner ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
NETS 4 ;
    - A ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 ) ( 11000 * ) ;
    - A_N ( u1 Y_N ) ( u2 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 ) ( 11000 * ) ;
    - B ( u3 Y ) ( u4 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 3000 ) ( 31000 * ) ;
    - C_N ( u5 Y_N ) ( u6 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 4000 ) ( 21000 * ) ;
END NETS
END DESIGN
