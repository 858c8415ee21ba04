VERSION 5.7 ;
  CLASS CORE ;
  SIZE 0.480 BY 3.780 ;
END LIBRARY
