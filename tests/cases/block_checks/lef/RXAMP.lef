VERSION 5.7 ;
MACRO RXAMP
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 7.560 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 20.000 4.000 ;
      LAYER Metal5 ;
        RECT 8.800 3.360 11.200 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.000 0.220 ;
        RECT 0.000 7.340 20.000 7.780 ;
    END
  END VSS
END RXAMP
END LIBRARY
