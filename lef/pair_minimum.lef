VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_minimum
  CLASS BLOCK ;
  FOREIGN pair_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.685 BY 6.785 ;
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
        RECT 1.400 0.125 9.560 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 4.315 1.180 5.645 1.510 ;
      RECT 4.745 1.885 4.915 2.215 ;
      RECT 5.180 1.885 5.350 2.215 ;
      RECT 5.615 1.885 5.785 2.215 ;
      RECT 2.595 1.885 2.765 2.590 ;
      RECT 3.035 1.885 3.205 2.590 ;
      RECT 2.595 2.590 3.205 2.920 ;
      RECT 4.885 2.590 6.215 2.920 ;
      RECT 7.755 1.885 7.925 2.590 ;
      RECT 8.195 1.885 8.365 2.590 ;
      RECT 7.755 2.590 8.365 2.920 ;
      RECT 1.400 0.125 9.560 0.535 ;
      RECT 1.400 0.535 1.810 6.250 ;
      RECT 9.150 0.535 9.560 6.250 ;
      RECT 1.400 6.250 9.560 6.660 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 2.215 ;
      RECT 2.990 0.535 3.250 2.215 ;
      RECT 7.710 0.535 7.970 2.215 ;
      RECT 8.150 0.535 8.410 2.215 ;
      RECT 6.000 2.545 6.260 3.650 ;
      RECT 4.700 1.885 4.960 4.150 ;
      RECT 5.135 1.885 5.395 4.650 ;
      RECT 5.570 1.885 5.830 5.150 ;
      RECT 4.270 1.135 4.530 5.650 ;
      RECT 1.400 0.535 1.810 6.250 ;
      RECT 9.150 0.535 9.560 6.250 ;
      RECT 1.400 6.250 9.560 6.660 ;
    LAYER met2 ;
      RECT 1.200 3.265 6.330 3.565 ;
      RECT 0.400 3.765 6.330 4.065 ;
      RECT 1.200 4.265 6.330 4.565 ;
      RECT 0.400 4.765 6.330 5.065 ;
      RECT 1.200 5.265 6.330 5.565 ;
  END
END pair_minimum
END LIBRARY
