VERSION 5.7 ;
MACRO TERM50
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 7.560 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.720 4.000 ;
      LAYER Metal5 ;
        RECT 2.160 3.360 4.560 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.000 7.340 6.720 7.780 ;
    END
  END VSS
END TERM50
END LIBRARY
