# A macro with no SIZE statement
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  FOREIGN subcell__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.085 1.075 0.550 1.955 ;
    END
  END A
END subcell__inv_1
END LIBRARY
