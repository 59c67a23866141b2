# An OBS RECT with no LAYER before it
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  OBS
      RECT 0.155 0.360 0.400 2.965 ;
  END
END subcell__inv_1
END LIBRARY
