VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_ratio5
  CLASS BLOCK ;
  FOREIGN mirror_ratio5 ;
  ORIGIN 0.000 0.000 ;
  SIZE 37.955 BY 7.865 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.345 1.200 5.645 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.845 0.400 6.145 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 37.830 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 35.780 1.510 ;
      RECT 2.885 1.905 3.055 4.275 ;
      RECT 4.170 1.905 4.340 4.275 ;
      RECT 5.450 1.905 5.620 4.275 ;
      RECT 6.730 1.905 6.900 4.275 ;
      RECT 8.010 1.905 8.180 4.275 ;
      RECT 9.290 1.905 9.460 4.275 ;
      RECT 10.570 1.905 10.740 4.275 ;
      RECT 11.850 1.905 12.020 4.275 ;
      RECT 13.130 1.905 13.300 4.275 ;
      RECT 14.410 1.905 14.580 4.275 ;
      RECT 15.690 1.905 15.860 4.275 ;
      RECT 16.970 1.905 17.140 4.275 ;
      RECT 18.250 1.905 18.420 4.275 ;
      RECT 19.530 1.905 19.700 4.275 ;
      RECT 20.810 1.905 20.980 4.275 ;
      RECT 22.090 1.905 22.260 4.275 ;
      RECT 23.370 1.905 23.540 4.275 ;
      RECT 24.650 1.905 24.820 4.275 ;
      RECT 25.930 1.905 26.100 4.275 ;
      RECT 27.210 1.905 27.380 4.275 ;
      RECT 28.490 1.905 28.660 4.275 ;
      RECT 29.770 1.905 29.940 4.275 ;
      RECT 31.050 1.905 31.220 4.275 ;
      RECT 32.330 1.905 32.500 4.275 ;
      RECT 33.610 1.905 33.780 4.275 ;
      RECT 34.890 1.905 35.060 4.275 ;
      RECT 36.175 1.905 36.345 4.275 ;
      RECT 4.730 4.670 36.775 5.000 ;
      RECT 1.400 0.125 37.830 0.535 ;
      RECT 1.400 0.535 1.810 7.330 ;
      RECT 37.420 0.535 37.830 7.330 ;
      RECT 1.400 7.330 37.830 7.740 ;
    LAYER met1 ;
      RECT 18.205 1.865 18.465 5.730 ;
      RECT 20.765 1.865 21.025 5.730 ;
      RECT 36.560 4.625 36.820 5.730 ;
      RECT 5.405 1.865 5.665 6.230 ;
      RECT 7.965 1.865 8.225 6.230 ;
      RECT 10.525 1.865 10.785 6.230 ;
      RECT 13.085 1.865 13.345 6.230 ;
      RECT 15.645 1.865 15.905 6.230 ;
      RECT 23.325 1.865 23.585 6.230 ;
      RECT 25.885 1.865 26.145 6.230 ;
      RECT 28.445 1.865 28.705 6.230 ;
      RECT 31.005 1.865 31.265 6.230 ;
      RECT 33.565 1.865 33.825 6.230 ;
      RECT 2.410 1.135 2.670 6.730 ;
      RECT 2.840 1.865 3.100 6.730 ;
      RECT 4.125 1.865 4.385 6.730 ;
      RECT 6.685 1.865 6.945 6.730 ;
      RECT 9.245 1.865 9.505 6.730 ;
      RECT 11.805 1.865 12.065 6.730 ;
      RECT 14.365 1.865 14.625 6.730 ;
      RECT 16.925 1.865 17.185 6.730 ;
      RECT 19.485 1.865 19.745 6.730 ;
      RECT 22.045 1.865 22.305 6.730 ;
      RECT 24.605 1.865 24.865 6.730 ;
      RECT 27.165 1.865 27.425 6.730 ;
      RECT 29.725 1.865 29.985 6.730 ;
      RECT 32.285 1.865 32.545 6.730 ;
      RECT 34.845 1.865 35.105 6.730 ;
      RECT 36.130 1.865 36.390 6.730 ;
      RECT 1.400 0.535 1.810 7.330 ;
      RECT 37.420 0.535 37.830 7.330 ;
      RECT 1.400 7.330 37.830 7.740 ;
    LAYER met2 ;
      RECT 1.200 5.345 36.890 5.645 ;
      RECT 0.400 5.845 33.895 6.145 ;
      RECT 1.435 6.345 36.460 6.645 ;
  END
END mirror_ratio5
END LIBRARY
