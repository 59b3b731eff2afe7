VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_cascode_mirror
  CLASS BLOCK ;
  FOREIGN pmos_cascode_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.995 BY 12.295 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.435 0.400 5.735 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.935 1.200 7.235 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.435 0.400 7.735 ;
    END
  END VCASC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 29.780 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 30.870 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 30.995 12.295 ;
    LAYER met1 ;
      RECT 0.000 0.000 30.995 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 30.870 0.125 30.995 0.535 ;
      RECT 0.000 0.535 30.995 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 29.780 1.215 30.995 1.625 ;
      RECT 0.000 1.625 30.995 12.295 ;
    LAYER met2 ;
      RECT 0.000 0.000 30.995 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 30.970 0.025 30.995 0.635 ;
      RECT 0.000 0.635 30.995 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 29.880 1.115 30.995 1.725 ;
      RECT 0.000 1.725 30.995 5.435 ;
      RECT 0.400 5.435 30.995 5.735 ;
      RECT 0.000 5.735 30.995 6.935 ;
      RECT 0.000 6.935 0.800 7.235 ;
      RECT 1.200 6.935 30.995 7.235 ;
      RECT 0.000 7.235 30.995 7.435 ;
      RECT 0.400 7.435 30.995 7.735 ;
      RECT 0.000 7.735 30.995 12.295 ;
  END
END pmos_cascode_mirror
END LIBRARY
