VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row_minimum
  CLASS BLOCK ;
  FOREIGN nmos_row_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.255 BY 5.210 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.190 0.400 3.490 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 2.690 1.200 2.990 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.690 1.200 3.990 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 9.130 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 9.255 5.210 ;
    LAYER met1 ;
      RECT 0.000 0.000 9.255 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 9.130 0.125 9.255 0.535 ;
      RECT 0.000 0.535 9.255 5.210 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.255 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 9.230 0.025 9.255 0.635 ;
      RECT 0.000 0.635 9.255 2.690 ;
      RECT 0.000 2.690 0.800 2.990 ;
      RECT 1.200 2.690 9.255 2.990 ;
      RECT 0.000 2.990 9.255 3.190 ;
      RECT 0.400 3.190 9.255 3.490 ;
      RECT 0.000 3.490 9.255 3.690 ;
      RECT 0.000 3.690 0.800 3.990 ;
      RECT 1.200 3.690 9.255 3.990 ;
      RECT 0.000 3.990 9.255 5.210 ;
  END
END nmos_row_minimum
END LIBRARY
