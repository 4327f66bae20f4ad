VERSION 5.7 ;
MACRO split
  CLASS CORE ;
  FOREIGN split ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.290 0.900 1.550 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  OBS
      LAYER GatPoly ;
        RECT 0.010 1.000 2.390 1.130 ;
      LAYER Metal1 ;
        RECT 1.500 1.290 2.260 1.550 ;
  END
END split
END LIBRARY
