VERSION 5.7 ;
MACRO TERMP
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
  SITE CoreSite ;
  PIN VDDT
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 6.960 2.440 9.360 5.120 ;
      LAYER Metal3 ;
        RECT 6.960 2.440 9.360 5.120 ;
      LAYER Metal4 ;
        RECT 6.960 2.440 9.360 5.120 ;
      LAYER Metal5 ;
        RECT 6.960 2.440 9.360 5.120 ;
    END
  END VDDT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
      LAYER Metal5 ;
        RECT 2.160 3.360 4.560 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.000 7.340 9.600 7.780 ;
    END
  END VSS
END TERMP
END LIBRARY
