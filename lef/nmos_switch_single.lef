VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_switch_single
  CLASS BLOCK ;
  FOREIGN nmos_switch_single ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.405 BY 7.790 ;
  PIN G0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.270 1.200 5.570 ;
    END
  END G0
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.770 0.400 6.070 ;
    END
  END D0
  PIN S0
    DIRECTION INOUT ;
    USE SIGNAL ;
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
      RECT 9.045 1.410 9.215 4.120 ;
      RECT 11.335 1.410 11.505 4.120 ;
      RECT 2.595 1.410 2.765 4.595 ;
      RECT 4.880 1.410 5.050 4.595 ;
      RECT 7.165 1.410 7.335 4.595 ;
      RECT 2.595 4.595 7.335 4.925 ;
      RECT 10.110 4.595 11.935 4.925 ;
      RECT 13.345 1.410 13.515 4.595 ;
      RECT 15.630 1.410 15.800 4.595 ;
      RECT 17.915 1.410 18.085 4.595 ;
      RECT 13.345 4.595 18.085 4.925 ;
      RECT 1.400 0.125 19.280 0.535 ;
      RECT 1.400 0.535 1.810 7.255 ;
      RECT 18.870 0.535 19.280 7.255 ;
      RECT 1.400 7.255 19.280 7.665 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 4.170 ;
      RECT 4.835 0.535 5.095 4.170 ;
      RECT 7.120 0.535 7.380 4.170 ;
      RECT 13.300 0.535 13.560 4.170 ;
      RECT 15.585 0.535 15.845 4.170 ;
      RECT 17.870 0.535 18.130 4.170 ;
      RECT 11.720 4.550 11.980 5.655 ;
      RECT 11.290 1.360 11.550 6.155 ;
      RECT 9.000 1.360 9.260 6.655 ;
      RECT 1.400 0.535 1.810 7.255 ;
      RECT 18.870 0.535 19.280 7.255 ;
      RECT 1.400 7.255 19.280 7.665 ;
    LAYER met2 ;
      RECT 1.200 5.270 12.050 5.570 ;
      RECT 0.400 5.770 11.620 6.070 ;
      RECT 1.200 6.270 9.330 6.570 ;
  END
END nmos_switch_single
END LIBRARY
