VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row_long
  CLASS BLOCK ;
  FOREIGN pmos_row_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.625 BY 7.390 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.280 0.400 4.580 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.780 1.200 4.080 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.780 1.200 5.080 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 30.410 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 31.500 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 31.625 7.390 ;
    LAYER met1 ;
      RECT 0.000 0.000 31.625 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 31.500 0.125 31.625 0.535 ;
      RECT 0.000 0.535 31.625 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 30.410 1.215 31.625 1.625 ;
      RECT 0.000 1.625 31.625 7.390 ;
    LAYER met2 ;
      RECT 0.000 0.000 31.625 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 31.600 0.025 31.625 0.635 ;
      RECT 0.000 0.635 31.625 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 30.510 1.115 31.625 1.725 ;
      RECT 0.000 1.725 31.625 3.780 ;
      RECT 0.000 3.780 0.800 4.080 ;
      RECT 1.200 3.780 31.625 4.080 ;
      RECT 0.000 4.080 31.625 4.280 ;
      RECT 0.400 4.280 31.625 4.580 ;
      RECT 0.000 4.580 31.625 4.780 ;
      RECT 0.000 4.780 0.800 5.080 ;
      RECT 1.200 4.780 31.625 5.080 ;
      RECT 0.000 5.080 31.625 7.390 ;
  END
END pmos_row_long
END LIBRARY
