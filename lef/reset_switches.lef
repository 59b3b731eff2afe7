VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO reset_switches
  CLASS BLOCK ;
  FOREIGN reset_switches ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.505 BY 9.545 ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.435 0.400 5.735 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.435 0.400 6.735 ;
    END
  END G1
  PIN D0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.935 1.200 5.235 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.935 1.200 7.235 ;
    END
  END D1
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.935 1.200 6.235 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 12.290 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 13.380 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 13.505 9.545 ;
    LAYER met1 ;
      RECT 0.000 0.000 13.505 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 13.380 0.125 13.505 0.535 ;
      RECT 0.000 0.535 13.505 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 12.290 1.215 13.505 1.625 ;
      RECT 0.000 1.625 13.505 9.545 ;
    LAYER met2 ;
      RECT 0.000 0.000 13.505 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 13.480 0.025 13.505 0.635 ;
      RECT 0.000 0.635 13.505 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 12.390 1.115 13.505 1.725 ;
      RECT 0.000 1.725 13.505 4.935 ;
      RECT 0.000 4.935 0.800 5.235 ;
      RECT 1.200 4.935 13.505 5.235 ;
      RECT 0.000 5.235 13.505 5.435 ;
      RECT 0.400 5.435 13.505 5.735 ;
      RECT 0.000 5.735 13.505 5.935 ;
      RECT 0.000 5.935 0.800 6.235 ;
      RECT 1.200 5.935 13.505 6.235 ;
      RECT 0.000 6.235 13.505 6.435 ;
      RECT 0.400 6.435 13.505 6.735 ;
      RECT 0.000 6.735 13.505 6.935 ;
      RECT 0.000 6.935 0.800 7.235 ;
      RECT 1.200 6.935 13.505 7.235 ;
      RECT 0.000 7.235 13.505 9.545 ;
  END
END reset_switches
END LIBRARY
