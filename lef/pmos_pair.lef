VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_pair
  CLASS BLOCK ;
  FOREIGN pmos_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.225 BY 10.045 ;
  PIN DP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END DP
  PIN DN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.935 0.400 7.235 ;
    END
  END DN
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.435 1.200 7.735 ;
    END
  END GN
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.435 1.200 6.735 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 21.010 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 22.100 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 22.225 10.045 ;
    LAYER met1 ;
      RECT 0.000 0.000 22.225 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 22.100 0.125 22.225 0.535 ;
      RECT 0.000 0.535 22.225 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 21.010 1.215 22.225 1.625 ;
      RECT 0.000 1.625 22.225 10.045 ;
    LAYER met2 ;
      RECT 0.000 0.000 22.225 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 22.200 0.025 22.225 0.635 ;
      RECT 0.000 0.635 22.225 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 21.110 1.115 22.225 1.725 ;
      RECT 0.000 1.725 22.225 5.435 ;
      RECT 0.000 5.435 0.800 5.735 ;
      RECT 1.200 5.435 22.225 5.735 ;
      RECT 0.000 5.735 22.225 5.935 ;
      RECT 0.400 5.935 22.225 6.235 ;
      RECT 0.000 6.235 22.225 6.435 ;
      RECT 0.000 6.435 0.800 6.735 ;
      RECT 1.200 6.435 22.225 6.735 ;
      RECT 0.000 6.735 22.225 6.935 ;
      RECT 0.400 6.935 22.225 7.235 ;
      RECT 0.000 7.235 22.225 7.435 ;
      RECT 0.000 7.435 0.800 7.735 ;
      RECT 1.200 7.435 22.225 7.735 ;
      RECT 0.000 7.735 22.225 10.045 ;
  END
END pmos_pair
END LIBRARY
