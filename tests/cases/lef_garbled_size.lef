# SIZE with the letter O in place of a zero
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  FOREIGN subcell__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.33O ;
  SYMMETRY X Y ;
  SITE unit ;
END subcell__inv_1
END LIBRARY
