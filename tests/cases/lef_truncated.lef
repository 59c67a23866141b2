# A file cut short inside a pin
VERSION 5.7 ;
MACRO subcell__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
