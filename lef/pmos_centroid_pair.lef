VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_centroid_pair
  CLASS BLOCK ;
  FOREIGN pmos_centroid_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.585 BY 11.370 ;
  PIN DP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.935 0.400 5.235 ;
    END
  END DP
  PIN DN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END DN
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.435 1.200 4.735 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.435 1.200 6.735 ;
    END
  END GN
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 12.370 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 13.460 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 13.585 11.370 ;
    LAYER met1 ;
      RECT 0.000 0.000 13.585 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 13.460 0.125 13.585 0.535 ;
      RECT 0.000 0.535 13.585 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 12.370 1.215 13.585 1.625 ;
      RECT 0.000 1.625 13.585 11.370 ;
    LAYER met2 ;
      RECT 0.000 0.000 13.585 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 13.560 0.025 13.585 0.635 ;
      RECT 0.000 0.635 13.585 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 12.470 1.115 13.585 1.725 ;
      RECT 0.000 1.725 13.585 4.435 ;
      RECT 0.000 4.435 0.800 4.735 ;
      RECT 1.200 4.435 13.585 4.735 ;
      RECT 0.000 4.735 13.585 4.935 ;
      RECT 0.400 4.935 13.585 5.235 ;
      RECT 0.000 5.235 13.585 5.435 ;
      RECT 0.000 5.435 0.800 5.735 ;
      RECT 1.200 5.435 13.585 5.735 ;
      RECT 0.000 5.735 13.585 5.935 ;
      RECT 0.400 5.935 13.585 6.235 ;
      RECT 0.000 6.235 13.585 6.435 ;
      RECT 0.000 6.435 0.800 6.735 ;
      RECT 1.200 6.435 13.585 6.735 ;
      RECT 0.000 6.735 13.585 11.370 ;
  END
END pmos_centroid_pair
END LIBRARY
