# A whole macro with no END LIBRARY after it
VERSION 5.7 ;
MACRO subcell__fill_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 3.330 ;
END subcell__fill_1
