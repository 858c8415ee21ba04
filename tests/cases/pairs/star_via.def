VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs_star_via ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 40000 40000 ) ;
PINS 2 ;
    - X + NET X + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 0 ) ( 100 2000 )
        + PLACED ( 0 10000 ) N ;
    - X_N + NET X_N + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 0 ) ( 100 2000 )
        + PLACED ( 0 12000 ) N ;
END PINS
NETS 2 ;
    - X ( PIN X ) ( u1 A ) + USE SIGNAL
      + ROUTED Metal3 ( 0 10000 0 ) ( 8000 * )
      NEW Metal2 ( 8000 10000 ) ( * 14000 ) Via1_XY
      NEW Metal2 ( 8000 10000 ) Via2_YX
      NEW Metal3 ( 8000 14000 ) RECT ( -100 0 100 570 ) ;
    - X_N ( PIN X_N ) ( u1 A_N ) + USE SIGNAL
      + ROUTED Metal3 ( 0 12000 0 ) ( 4000 * ) Via3_XY N ( * 16000 ) MASK 1 ( 9000 * 50 )
      NEW Metal4 ( 9000 16000 ) RECT ( -100 -100 100 100 ) ;
END NETS
END DESIGN
