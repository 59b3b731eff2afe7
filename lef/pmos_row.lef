VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row
  CLASS BLOCK ;
  FOREIGN pmos_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.285 BY 9.520 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.410 0.400 6.710 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.910 1.200 6.210 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.910 1.200 7.210 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 7.070 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.160 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 8.285 9.520 ;
    LAYER met1 ;
      RECT 0.000 0.000 8.285 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 8.160 0.125 8.285 0.535 ;
      RECT 0.000 0.535 8.285 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 7.070 1.215 8.285 1.625 ;
      RECT 0.000 1.625 8.285 9.520 ;
    LAYER met2 ;
      RECT 0.000 0.000 8.285 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 8.260 0.025 8.285 0.635 ;
      RECT 0.000 0.635 8.285 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 7.170 1.115 8.285 1.725 ;
      RECT 0.000 1.725 8.285 5.910 ;
      RECT 0.000 5.910 0.800 6.210 ;
      RECT 1.200 5.910 8.285 6.210 ;
      RECT 0.000 6.210 8.285 6.410 ;
      RECT 0.400 6.410 8.285 6.710 ;
      RECT 0.000 6.710 8.285 6.910 ;
      RECT 0.000 6.910 0.800 7.210 ;
      RECT 1.200 6.910 8.285 7.210 ;
      RECT 0.000 7.210 8.285 9.520 ;
  END
END pmos_row
END LIBRARY
