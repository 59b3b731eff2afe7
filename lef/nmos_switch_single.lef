VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_switch_single
  CLASS BLOCK ;
  FOREIGN nmos_switch_single ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.405 BY 7.790 ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.270 1.200 5.570 ;
    END
  END G0
  PIN D0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.770 0.400 6.070 ;
    END
  END D0
  PIN S0
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.270 1.200 6.570 ;
    END
  END S0
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 19.280 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 19.405 7.790 ;
    LAYER met1 ;
      RECT 0.000 0.000 19.405 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 19.280 0.125 19.405 0.535 ;
      RECT 0.000 0.535 19.405 7.790 ;
    LAYER met2 ;
      RECT 0.000 0.000 19.405 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 19.380 0.025 19.405 0.635 ;
      RECT 0.000 0.635 19.405 5.270 ;
      RECT 0.000 5.270 0.800 5.570 ;
      RECT 1.200 5.270 19.405 5.570 ;
      RECT 0.000 5.570 19.405 5.770 ;
      RECT 0.400 5.770 19.405 6.070 ;
      RECT 0.000 6.070 19.405 6.270 ;
      RECT 0.000 6.270 0.800 6.570 ;
      RECT 1.200 6.270 19.405 6.570 ;
      RECT 0.000 6.570 19.405 7.790 ;
  END
END nmos_switch_single
END LIBRARY
