# PIN Y closed as A
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END A
END subcell__inv_1
END LIBRARY
