VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row
  CLASS BLOCK ;
  FOREIGN nmos_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.065 BY 6.340 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.320 0.400 4.620 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.820 1.200 4.120 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.820 1.200 5.120 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.940 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 9.065 6.340 ;
    LAYER met1 ;
      RECT 0.000 0.000 9.065 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 8.940 0.125 9.065 0.535 ;
      RECT 0.000 0.535 9.065 6.340 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.065 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 9.040 0.025 9.065 0.635 ;
      RECT 0.000 0.635 9.065 3.820 ;
      RECT 0.000 3.820 0.800 4.120 ;
      RECT 1.200 3.820 9.065 4.120 ;
      RECT 0.000 4.120 9.065 4.320 ;
      RECT 0.400 4.320 9.065 4.620 ;
      RECT 0.000 4.620 9.065 4.820 ;
      RECT 0.000 4.820 0.800 5.120 ;
      RECT 1.200 4.820 9.065 5.120 ;
      RECT 0.000 5.120 9.065 6.340 ;
  END
END nmos_row
END LIBRARY
