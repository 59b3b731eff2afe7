VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO reset_switches
  CLASS BLOCK ;
  FOREIGN reset_switches ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.505 BY 9.545 ;
  PIN G0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.435 0.400 5.735 ;
    END
  END G0
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.435 0.400 6.735 ;
    END
  END G1
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.935 1.200 5.235 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.935 1.200 7.235 ;
    END
  END D1
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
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
      RECT 5.835 2.270 7.690 2.600 ;
      RECT 6.265 2.925 6.435 3.935 ;
      RECT 7.050 2.925 7.220 3.935 ;
      RECT 7.835 2.925 8.005 3.935 ;
      RECT 3.685 2.925 3.855 4.260 ;
      RECT 4.475 2.925 4.645 4.260 ;
      RECT 3.685 4.260 4.645 4.590 ;
      RECT 6.580 4.260 8.435 4.590 ;
      RECT 10.135 2.925 10.305 4.260 ;
      RECT 10.925 2.925 11.095 4.260 ;
      RECT 10.135 4.260 11.095 4.590 ;
      RECT 2.490 1.215 12.290 1.625 ;
      RECT 2.490 1.625 2.900 7.920 ;
      RECT 11.880 1.625 12.290 7.920 ;
      RECT 2.490 7.920 12.290 8.330 ;
      RECT 1.400 0.125 13.380 0.535 ;
      RECT 1.400 0.535 1.810 9.010 ;
      RECT 12.970 0.535 13.380 9.010 ;
      RECT 1.400 9.010 13.380 9.420 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 3.935 ;
      RECT 4.430 1.625 4.690 3.935 ;
      RECT 10.090 1.625 10.350 3.935 ;
      RECT 10.880 1.625 11.140 3.935 ;
      RECT 6.220 2.925 6.480 5.320 ;
      RECT 8.220 4.215 8.480 5.820 ;
      RECT 7.005 2.925 7.265 6.320 ;
      RECT 5.790 2.225 6.050 6.820 ;
      RECT 7.790 2.925 8.050 7.320 ;
      RECT 2.490 1.625 2.900 7.920 ;
      RECT 11.880 1.625 12.290 7.920 ;
      RECT 2.490 7.920 12.290 8.330 ;
      RECT 1.400 0.535 1.810 9.010 ;
      RECT 12.970 0.535 13.380 9.010 ;
      RECT 1.400 9.010 13.380 9.420 ;
    LAYER met2 ;
      RECT 1.200 4.935 6.550 5.235 ;
      RECT 0.400 5.435 8.550 5.735 ;
      RECT 1.200 5.935 7.335 6.235 ;
      RECT 0.400 6.435 6.120 6.735 ;
      RECT 1.200 6.935 8.120 7.235 ;
  END
END reset_switches
END LIBRARY
