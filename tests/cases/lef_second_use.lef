# Two USE statements in one pin
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    USE GROUND ;
  END VPWR
END subcell__inv_1
END LIBRARY
