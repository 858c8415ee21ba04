MACRO fothar_test_inside
  SIZE 2.000 BY 3.780 ;
  PIN A
    PORT
      LAYER Metal5 ;
        RECT 0.100 0.520 0.390 3.250 ;
    END
  END A
  OBS
      LAYER Metal4 ;
        RECT 0.100 0.360 0.390 3.420 ;
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.000 0.220 ;
  END
END fothar_test_inside
