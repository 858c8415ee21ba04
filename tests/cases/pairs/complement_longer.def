VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs_complement_longer ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
NETS 4 ;
    - P ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 1000 ) ( 12000 * ) ;
    - P_N ( u1 Y_N ) ( u2 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 ) ( 11000 * ) ;
    - Q ( u3 Y ) ( u4 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 3000 ) ( 11000 * ) ;
    - Q_N ( u3 Y_N ) ( u4 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 4000 ) ( 14000 * ) ;
END NETS
END DESIGN
