VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row_wide
  CLASS BLOCK ;
  FOREIGN nmos_row_wide ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.545 BY 10.340 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.320 0.400 8.620 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.820 1.200 8.120 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 8.820 1.200 9.120 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 9.420 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 9.545 10.340 ;
    LAYER met1 ;
      RECT 0.000 0.000 9.545 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 9.420 0.125 9.545 0.535 ;
      RECT 0.000 0.535 9.545 10.340 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.545 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 9.520 0.025 9.545 0.635 ;
      RECT 0.000 0.635 9.545 7.820 ;
      RECT 0.000 7.820 0.800 8.120 ;
      RECT 1.200 7.820 9.545 8.120 ;
      RECT 0.000 8.120 9.545 8.320 ;
      RECT 0.400 8.320 9.545 8.620 ;
      RECT 0.000 8.620 9.545 8.820 ;
      RECT 0.000 8.820 0.800 9.120 ;
      RECT 1.200 8.820 9.545 9.120 ;
      RECT 0.000 9.120 9.545 10.340 ;
  END
END nmos_row_wide
END LIBRARY
