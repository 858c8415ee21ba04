MACRO fothar_test_low
  SIZE 2.000 BY 3.780 ;
  PIN A
    PORT
      LAYER Metal5 ;
        RECT 0.100 0.510 0.390 1.000 ;
    END
  END A
END fothar_test_low
MACRO fothar_test_high
  SIZE 2.000 BY 3.780 ;
  OBS
      LAYER Metal2 ;
        RECT 0.100 1.000 0.390 3.430 ;
  END
END fothar_test_high
