VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_odd
  CLASS BLOCK ;
  FOREIGN pair_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.405 BY 6.785 ;
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.765 0.400 5.065 ;
    END
  END DN
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.265 1.200 3.565 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.265 1.200 5.565 ;
    END
  END GN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.265 1.200 4.565 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 11.280 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 4.315 1.180 7.365 1.510 ;
      RECT 4.745 1.885 4.915 2.215 ;
      RECT 5.180 1.885 5.350 2.215 ;
      RECT 5.610 1.885 5.780 2.215 ;
      RECT 6.040 1.885 6.210 2.215 ;
      RECT 6.470 1.885 6.640 2.215 ;
      RECT 6.900 1.885 7.070 2.215 ;
      RECT 7.335 1.885 7.505 2.215 ;
      RECT 2.595 1.885 2.765 2.590 ;
      RECT 3.035 1.885 3.205 2.590 ;
      RECT 2.595 2.590 3.205 2.920 ;
      RECT 4.885 2.590 7.935 2.920 ;
      RECT 9.475 1.885 9.645 2.590 ;
      RECT 9.915 1.885 10.085 2.590 ;
      RECT 9.475 2.590 10.085 2.920 ;
      RECT 1.400 0.125 11.280 0.535 ;
      RECT 1.400 0.535 1.810 6.250 ;
      RECT 10.870 0.535 11.280 6.250 ;
      RECT 1.400 6.250 11.280 6.660 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 2.215 ;
      RECT 2.990 0.535 3.250 2.215 ;
      RECT 9.430 0.535 9.690 2.215 ;
      RECT 9.870 0.535 10.130 2.215 ;
      RECT 7.720 2.545 7.980 3.650 ;
      RECT 4.700 1.885 4.960 4.150 ;
      RECT 6.425 1.885 6.685 4.150 ;
      RECT 5.135 1.885 5.395 4.650 ;
      RECT 5.995 1.885 6.255 4.650 ;
      RECT 6.855 1.885 7.115 4.650 ;
      RECT 5.565 1.885 5.825 5.150 ;
      RECT 7.290 1.885 7.550 5.150 ;
      RECT 4.270 1.135 4.530 5.650 ;
      RECT 1.400 0.535 1.810 6.250 ;
      RECT 10.870 0.535 11.280 6.250 ;
      RECT 1.400 6.250 11.280 6.660 ;
    LAYER met2 ;
      RECT 1.200 3.265 8.050 3.565 ;
      RECT 0.400 3.765 8.050 4.065 ;
      RECT 1.200 4.265 8.050 4.565 ;
      RECT 0.400 4.765 8.050 5.065 ;
      RECT 1.200 5.265 8.050 5.565 ;
  END
END pair_odd
END LIBRARY
