VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_switches
  CLASS BLOCK ;
  FOREIGN nmos_switches ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.995 BY 9.710 ;
  PIN G0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 2.690 1.200 2.990 ;
    END
  END G0
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.190 0.400 3.490 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.690 1.200 3.990 ;
    END
  END G2
  PIN G3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.190 0.400 4.490 ;
    END
  END G3
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.690 1.200 4.990 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.190 0.400 5.490 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.690 1.200 5.990 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.190 0.400 6.490 ;
    END
  END D3
  PIN S0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.690 1.200 6.990 ;
    END
  END S0
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.190 0.400 7.490 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.690 1.200 7.990 ;
    END
  END S2
  PIN S3
    DIRECTION INOUT ;
    USE SIGNAL ;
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
      RECT 4.745 1.310 4.915 1.640 ;
      RECT 5.185 1.310 5.355 1.640 ;
      RECT 7.325 1.310 7.495 1.640 ;
      RECT 7.765 1.310 7.935 1.640 ;
      RECT 9.905 1.310 10.075 1.640 ;
      RECT 10.345 1.310 10.515 1.640 ;
      RECT 12.485 1.310 12.655 1.640 ;
      RECT 12.925 1.310 13.095 1.640 ;
      RECT 2.595 1.310 2.765 2.015 ;
      RECT 3.035 1.310 3.205 2.015 ;
      RECT 2.595 2.015 3.205 2.345 ;
      RECT 4.885 2.015 5.785 2.345 ;
      RECT 7.465 2.015 8.365 2.345 ;
      RECT 10.045 2.015 10.945 2.345 ;
      RECT 12.625 2.015 13.525 2.345 ;
      RECT 15.065 1.310 15.235 2.015 ;
      RECT 15.505 1.310 15.675 2.015 ;
      RECT 15.065 2.015 15.675 2.345 ;
      RECT 1.400 0.125 16.870 0.535 ;
      RECT 1.400 0.535 1.810 9.175 ;
      RECT 16.460 0.535 16.870 9.175 ;
      RECT 1.400 9.175 16.870 9.585 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 1.640 ;
      RECT 2.990 0.535 3.250 1.640 ;
      RECT 15.020 0.535 15.280 1.640 ;
      RECT 15.460 0.535 15.720 1.640 ;
      RECT 5.570 1.970 5.830 3.075 ;
      RECT 8.150 1.970 8.410 3.575 ;
      RECT 10.730 1.970 10.990 4.075 ;
      RECT 13.310 1.970 13.570 4.575 ;
      RECT 5.140 1.310 5.400 5.075 ;
      RECT 7.720 1.310 7.980 5.575 ;
      RECT 10.300 1.310 10.560 6.075 ;
      RECT 12.880 1.310 13.140 6.575 ;
      RECT 4.700 1.310 4.960 7.075 ;
      RECT 7.280 1.310 7.540 7.575 ;
      RECT 9.860 1.310 10.120 8.075 ;
      RECT 12.440 1.310 12.700 8.575 ;
      RECT 1.400 0.535 1.810 9.175 ;
      RECT 16.460 0.535 16.870 9.175 ;
      RECT 1.400 9.175 16.870 9.585 ;
    LAYER met2 ;
      RECT 1.200 2.690 5.900 2.990 ;
      RECT 0.400 3.190 8.480 3.490 ;
      RECT 1.200 3.690 11.060 3.990 ;
      RECT 0.400 4.190 13.640 4.490 ;
      RECT 1.200 4.690 5.470 4.990 ;
      RECT 0.400 5.190 8.050 5.490 ;
      RECT 1.200 5.690 10.630 5.990 ;
      RECT 0.400 6.190 13.210 6.490 ;
      RECT 1.200 6.690 5.030 6.990 ;
      RECT 0.400 7.190 7.610 7.490 ;
      RECT 1.200 7.690 10.190 7.990 ;
      RECT 0.400 8.190 12.770 8.490 ;
  END
END nmos_switches
END LIBRARY
