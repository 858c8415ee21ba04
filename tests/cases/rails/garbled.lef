MACRO fothar_test_garbled
  SIZE 2.000 BY 3.780 ;
  OBS
      LAYER Metal4 ;
        RECT 0.100 one 0.390 3.000 ;
  END
END fothar_test_garbled
