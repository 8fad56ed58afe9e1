VERSION 5.7 ;
MACRO TXDRV_X1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 40.000 BY 7.560 ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 40.000 4.000 ;
      LAYER Metal5 ;
        RECT 3.800 3.360 6.200 4.200 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 40.000 0.220 ;
        RECT 0.000 7.340 40.000 7.780 ;
      LAYER Metal5 ;
        RECT 12.800 0.110 15.200 0.920 ;
        RECT 12.800 6.640 15.200 7.450 ;
    END
  END VSS
END TXDRV_X1
END LIBRARY
