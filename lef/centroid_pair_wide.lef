VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO centroid_pair_wide
  CLASS BLOCK ;
  FOREIGN centroid_pair_wide ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.655 BY 12.190 ;
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.345 0.400 5.645 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.345 0.400 6.645 ;
    END
  END DN
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.845 1.200 5.145 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.845 1.200 7.145 ;
    END
  END GN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.845 1.200 6.145 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 13.530 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 6.650 1.510 ;
      RECT 3.670 1.825 3.840 3.855 ;
      RECT 4.450 1.825 4.620 3.855 ;
      RECT 5.230 1.825 5.400 3.855 ;
      RECT 6.010 1.825 6.180 3.855 ;
      RECT 6.790 1.825 6.960 3.855 ;
      RECT 7.100 1.180 7.745 1.510 ;
      RECT 7.575 1.510 7.745 3.855 ;
      RECT 2.885 1.825 3.055 4.170 ;
      RECT 2.885 4.170 3.530 4.500 ;
      RECT 3.980 4.170 8.175 4.500 ;
      RECT 6.755 7.690 9.390 8.020 ;
      RECT 7.970 8.335 8.140 10.365 ;
      RECT 8.750 8.335 8.920 10.365 ;
      RECT 9.530 8.335 9.700 10.365 ;
      RECT 10.310 8.335 10.480 10.365 ;
      RECT 11.090 8.335 11.260 10.365 ;
      RECT 11.400 7.690 12.045 8.020 ;
      RECT 11.875 8.020 12.045 10.365 ;
      RECT 7.185 8.335 7.355 10.680 ;
      RECT 7.185 10.680 7.830 11.010 ;
      RECT 9.840 10.680 12.475 11.010 ;
      RECT 1.400 0.125 13.530 0.535 ;
      RECT 1.400 0.535 1.810 11.655 ;
      RECT 13.120 0.535 13.530 11.655 ;
      RECT 1.400 11.655 13.530 12.065 ;
    LAYER met1 ;
      RECT 2.840 0.535 3.100 3.885 ;
      RECT 7.530 0.535 7.790 3.885 ;
      RECT 7.960 4.125 8.220 5.230 ;
      RECT 4.405 1.795 4.665 5.730 ;
      RECT 3.625 1.795 3.885 6.230 ;
      RECT 5.185 1.795 5.445 6.230 ;
      RECT 6.745 1.795 7.005 6.230 ;
      RECT 5.965 1.795 6.225 6.730 ;
      RECT 2.410 1.135 2.670 7.230 ;
      RECT 6.710 6.760 6.970 8.065 ;
      RECT 7.925 5.760 8.185 10.395 ;
      RECT 8.705 6.260 8.965 10.395 ;
      RECT 9.485 5.760 9.745 10.395 ;
      RECT 10.265 5.260 10.525 10.395 ;
      RECT 11.045 5.760 11.305 10.395 ;
      RECT 12.260 4.760 12.520 11.055 ;
      RECT 1.400 0.535 1.810 11.655 ;
      RECT 7.140 8.305 7.400 11.655 ;
      RECT 11.830 8.305 12.090 11.655 ;
      RECT 13.120 0.535 13.530 11.655 ;
      RECT 1.400 11.655 13.530 12.065 ;
    LAYER met2 ;
      RECT 1.200 4.845 12.590 5.145 ;
      RECT 0.400 5.345 12.590 5.645 ;
      RECT 1.200 5.845 12.590 6.145 ;
      RECT 0.400 6.345 12.590 6.645 ;
      RECT 1.200 6.845 12.590 7.145 ;
  END
END centroid_pair_wide
END LIBRARY
