# A legal LEF statement that the reader does not know
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  SOURCE USER ;
  SIZE 1.440 BY 3.330 ;
END subcell__inv_1
END LIBRARY
