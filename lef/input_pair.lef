VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.785 BY 12.190 ;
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
        RECT 1.400 0.125 27.660 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 20.150 1.510 ;
      RECT 6.670 1.825 6.840 3.855 ;
      RECT 10.450 1.825 10.620 3.855 ;
      RECT 14.230 1.825 14.400 3.855 ;
      RECT 18.010 1.825 18.180 3.855 ;
      RECT 21.790 1.825 21.960 3.855 ;
      RECT 23.600 1.180 25.745 1.510 ;
      RECT 25.575 1.510 25.745 3.855 ;
      RECT 2.885 1.825 3.055 4.170 ;
      RECT 2.885 4.170 5.030 4.500 ;
      RECT 8.480 4.170 26.175 4.500 ;
      RECT 2.885 7.690 13.020 8.020 ;
      RECT 7.100 8.335 7.270 10.365 ;
      RECT 10.880 8.335 11.050 10.365 ;
      RECT 14.660 8.335 14.830 10.365 ;
      RECT 18.440 8.335 18.610 10.365 ;
      RECT 22.220 8.335 22.390 10.365 ;
      RECT 24.030 7.690 26.175 8.020 ;
      RECT 26.005 8.020 26.175 10.365 ;
      RECT 3.315 8.335 3.485 10.680 ;
      RECT 3.315 10.680 5.460 11.010 ;
      RECT 16.470 10.680 26.605 11.010 ;
      RECT 1.400 0.125 27.660 0.535 ;
      RECT 1.400 0.535 1.810 11.655 ;
      RECT 27.250 0.535 27.660 11.655 ;
      RECT 1.400 11.655 27.660 12.065 ;
    LAYER met1 ;
      RECT 2.840 0.535 3.100 3.885 ;
      RECT 25.530 0.535 25.790 3.885 ;
      RECT 25.960 4.125 26.220 5.230 ;
      RECT 10.405 1.795 10.665 5.730 ;
      RECT 6.625 1.795 6.885 6.230 ;
      RECT 14.185 1.795 14.445 6.230 ;
      RECT 21.745 1.795 22.005 6.230 ;
      RECT 17.965 1.795 18.225 6.730 ;
      RECT 2.410 1.135 2.670 7.230 ;
      RECT 2.840 6.760 3.100 8.065 ;
      RECT 7.055 5.760 7.315 10.395 ;
      RECT 10.835 6.260 11.095 10.395 ;
      RECT 14.615 5.760 14.875 10.395 ;
      RECT 18.395 5.260 18.655 10.395 ;
      RECT 22.175 5.760 22.435 10.395 ;
      RECT 26.390 4.760 26.650 11.055 ;
      RECT 1.400 0.535 1.810 11.655 ;
      RECT 3.270 8.305 3.530 11.655 ;
      RECT 25.960 8.305 26.220 11.655 ;
      RECT 27.250 0.535 27.660 11.655 ;
      RECT 1.400 11.655 27.660 12.065 ;
    LAYER met2 ;
      RECT 1.200 4.845 26.720 5.145 ;
      RECT 0.400 5.345 26.720 5.645 ;
      RECT 1.200 5.845 26.720 6.145 ;
      RECT 0.400 6.345 26.720 6.645 ;
      RECT 1.200 6.845 26.720 7.145 ;
  END
END input_pair
END LIBRARY
