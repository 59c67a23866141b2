# A pin RECT that lost its last coordinate
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.570 1.415 1.285 ;
    END
  END A
END subcell__inv_1
END LIBRARY
