VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_unity
  CLASS BLOCK ;
  FOREIGN cascode_mirror_unity ;
  ORIGIN 0.000 0.000 ;
  SIZE 55.245 BY 8.955 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.265 1.200 5.565 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.765 0.400 6.065 ;
    END
  END VCASC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 55.120 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 17.645 1.180 22.415 1.510 ;
      RECT 18.075 1.885 18.245 2.215 ;
      RECT 18.510 1.885 18.680 2.215 ;
      RECT 18.940 1.885 19.110 2.215 ;
      RECT 19.370 1.885 19.540 2.215 ;
      RECT 19.800 1.885 19.970 2.215 ;
      RECT 20.230 1.885 20.400 2.215 ;
      RECT 20.660 1.885 20.830 2.215 ;
      RECT 21.090 1.885 21.260 2.215 ;
      RECT 21.520 1.885 21.690 2.215 ;
      RECT 21.950 1.885 22.120 2.215 ;
      RECT 22.385 1.885 22.555 2.215 ;
      RECT 18.645 2.590 22.985 2.920 ;
      RECT 10.680 6.610 17.785 6.940 ;
      RECT 21.430 6.610 37.095 6.940 ;
      RECT 40.780 6.610 47.885 6.940 ;
      RECT 2.595 6.610 7.055 6.940 ;
      RECT 2.595 6.940 2.765 7.645 ;
      RECT 6.885 6.940 7.055 7.645 ;
      RECT 8.615 7.315 8.785 7.645 ;
      RECT 12.900 7.315 13.070 7.645 ;
      RECT 17.185 7.315 17.355 7.645 ;
      RECT 19.365 7.315 19.535 7.645 ;
      RECT 23.650 7.315 23.820 7.645 ;
      RECT 27.930 7.315 28.100 7.645 ;
      RECT 32.210 7.315 32.380 7.645 ;
      RECT 36.495 7.315 36.665 7.645 ;
      RECT 38.715 7.315 38.885 7.645 ;
      RECT 43.000 7.315 43.170 7.645 ;
      RECT 47.285 7.315 47.455 7.645 ;
      RECT 49.465 6.610 53.925 6.940 ;
      RECT 49.465 6.940 49.635 7.645 ;
      RECT 53.755 6.940 53.925 7.645 ;
      RECT 1.400 0.125 55.120 0.535 ;
      RECT 1.400 0.535 1.810 8.420 ;
      RECT 54.710 0.535 55.120 8.420 ;
      RECT 1.400 8.420 55.120 8.830 ;
    LAYER met1 ;
      RECT 17.600 1.135 17.860 3.650 ;
      RECT 18.030 1.885 18.290 3.650 ;
      RECT 18.465 1.885 18.725 3.650 ;
      RECT 19.325 1.885 19.585 3.650 ;
      RECT 20.185 1.885 20.445 3.650 ;
      RECT 21.045 1.885 21.305 3.650 ;
      RECT 21.905 1.885 22.165 3.650 ;
      RECT 22.340 1.885 22.600 3.650 ;
      RECT 22.770 2.545 23.030 4.150 ;
      RECT 19.755 1.885 20.015 4.650 ;
      RECT 20.615 1.885 20.875 4.650 ;
      RECT 18.895 1.885 19.155 5.150 ;
      RECT 21.475 1.885 21.735 5.150 ;
      RECT 17.570 5.680 17.830 6.985 ;
      RECT 36.880 5.680 37.140 6.985 ;
      RECT 47.670 5.680 47.930 6.985 ;
      RECT 2.550 3.180 2.810 7.645 ;
      RECT 6.840 3.180 7.100 7.645 ;
      RECT 8.570 4.680 8.830 7.645 ;
      RECT 12.855 5.180 13.115 7.645 ;
      RECT 17.140 4.680 17.400 7.645 ;
      RECT 19.320 4.180 19.580 7.645 ;
      RECT 23.605 3.680 23.865 7.645 ;
      RECT 27.885 4.180 28.145 7.645 ;
      RECT 32.165 3.680 32.425 7.645 ;
      RECT 36.450 4.180 36.710 7.645 ;
      RECT 38.670 4.680 38.930 7.645 ;
      RECT 42.955 5.180 43.215 7.645 ;
      RECT 47.240 4.680 47.500 7.645 ;
      RECT 49.420 3.180 49.680 7.645 ;
      RECT 53.710 3.180 53.970 7.645 ;
      RECT 1.400 0.535 1.810 8.420 ;
      RECT 54.710 0.535 55.120 8.420 ;
      RECT 1.400 8.420 55.120 8.830 ;
    LAYER met2 ;
      RECT 1.435 3.265 54.040 3.565 ;
      RECT 0.400 3.765 32.495 4.065 ;
      RECT 19.250 4.265 36.780 4.565 ;
      RECT 8.500 4.765 47.570 5.065 ;
      RECT 1.200 5.265 43.285 5.565 ;
      RECT 0.400 5.765 48.000 6.065 ;
  END
END cascode_mirror_unity
END LIBRARY
