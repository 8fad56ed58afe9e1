VERSION 5.7 ;
MACRO BIASMIR
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.920 BY 7.560 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 25.920 4.000 ;
      LAYER Metal5 ;
        RECT 8.800 3.360 11.200 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 25.920 0.220 ;
        RECT 0.000 7.340 25.920 7.780 ;
    END
  END VSS
END BIASMIR
END LIBRARY
