VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_switches
  CLASS BLOCK ;
  FOREIGN nmos_switches ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.995 BY 9.710 ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 2.690 1.200 2.990 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.190 0.400 3.490 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.690 1.200 3.990 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.190 0.400 4.490 ;
    END
  END G3
  PIN D0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.690 1.200 4.990 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.190 0.400 5.490 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.690 1.200 5.990 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.190 0.400 6.490 ;
    END
  END D3
  PIN S0
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.690 1.200 6.990 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.190 0.400 7.490 ;
    END
  END S1
  PIN S2
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.690 1.200 7.990 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.190 0.400 8.490 ;
    END
  END S3
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 16.870 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 16.995 9.710 ;
    LAYER met1 ;
      RECT 0.000 0.000 16.995 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 16.870 0.125 16.995 0.535 ;
      RECT 0.000 0.535 16.995 9.710 ;
    LAYER met2 ;
      RECT 0.000 0.000 16.995 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 16.970 0.025 16.995 0.635 ;
      RECT 0.000 0.635 16.995 2.690 ;
      RECT 0.000 2.690 0.800 2.990 ;
      RECT 1.200 2.690 16.995 2.990 ;
      RECT 0.000 2.990 16.995 3.190 ;
      RECT 0.400 3.190 16.995 3.490 ;
      RECT 0.000 3.490 16.995 3.690 ;
      RECT 0.000 3.690 0.800 3.990 ;
      RECT 1.200 3.690 16.995 3.990 ;
      RECT 0.000 3.990 16.995 4.190 ;
      RECT 0.400 4.190 16.995 4.490 ;
      RECT 0.000 4.490 16.995 4.690 ;
      RECT 0.000 4.690 0.800 4.990 ;
      RECT 1.200 4.690 16.995 4.990 ;
      RECT 0.000 4.990 16.995 5.190 ;
      RECT 0.400 5.190 16.995 5.490 ;
      RECT 0.000 5.490 16.995 5.690 ;
      RECT 0.000 5.690 0.800 5.990 ;
      RECT 1.200 5.690 16.995 5.990 ;
      RECT 0.000 5.990 16.995 6.190 ;
      RECT 0.400 6.190 16.995 6.490 ;
      RECT 0.000 6.490 16.995 6.690 ;
      RECT 0.000 6.690 0.800 6.990 ;
      RECT 1.200 6.690 16.995 6.990 ;
      RECT 0.000 6.990 16.995 7.190 ;
      RECT 0.400 7.190 16.995 7.490 ;
      RECT 0.000 7.490 16.995 7.690 ;
      RECT 0.000 7.690 0.800 7.990 ;
      RECT 1.200 7.690 16.995 7.990 ;
      RECT 0.000 7.990 16.995 8.190 ;
      RECT 0.400 8.190 16.995 8.490 ;
      RECT 0.000 8.490 16.995 9.710 ;
  END
END nmos_switches
END LIBRARY
