VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_long
  CLASS BLOCK ;
  FOREIGN cascode_mirror_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 153.715 BY 14.115 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.345 0.400 6.645 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.845 1.200 8.145 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.345 0.400 8.645 ;
    END
  END VCASC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 153.590 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 148.040 1.510 ;
      RECT 2.885 1.985 3.055 4.695 ;
      RECT 11.170 1.985 11.340 4.695 ;
      RECT 19.450 1.985 19.620 4.695 ;
      RECT 27.730 1.985 27.900 4.695 ;
      RECT 36.010 1.985 36.180 4.695 ;
      RECT 44.290 1.985 44.460 4.695 ;
      RECT 52.570 1.985 52.740 4.695 ;
      RECT 60.850 1.985 61.020 4.695 ;
      RECT 69.130 1.985 69.300 4.695 ;
      RECT 77.410 1.985 77.580 4.695 ;
      RECT 85.690 1.985 85.860 4.695 ;
      RECT 93.970 1.985 94.140 4.695 ;
      RECT 102.250 1.985 102.420 4.695 ;
      RECT 110.530 1.985 110.700 4.695 ;
      RECT 118.810 1.985 118.980 4.695 ;
      RECT 127.090 1.985 127.260 4.695 ;
      RECT 135.370 1.985 135.540 4.695 ;
      RECT 143.650 1.985 143.820 4.695 ;
      RECT 151.935 1.985 152.105 4.695 ;
      RECT 15.230 5.170 152.535 5.500 ;
      RECT 73.115 9.190 76.165 9.520 ;
      RECT 77.845 9.190 80.035 9.520 ;
      RECT 81.715 9.190 84.765 9.520 ;
      RECT 70.825 9.190 71.435 9.520 ;
      RECT 70.825 9.520 70.995 12.705 ;
      RECT 71.265 9.520 71.435 12.705 ;
      RECT 72.975 9.995 73.145 12.705 ;
      RECT 73.410 9.995 73.580 12.705 ;
      RECT 73.840 9.995 74.010 12.705 ;
      RECT 74.270 9.995 74.440 12.705 ;
      RECT 74.700 9.995 74.870 12.705 ;
      RECT 75.130 9.995 75.300 12.705 ;
      RECT 75.565 9.995 75.735 12.705 ;
      RECT 77.705 9.995 77.875 12.705 ;
      RECT 78.140 9.995 78.310 12.705 ;
      RECT 78.570 9.995 78.740 12.705 ;
      RECT 79.000 9.995 79.170 12.705 ;
      RECT 79.435 9.995 79.605 12.705 ;
      RECT 81.575 9.995 81.745 12.705 ;
      RECT 82.010 9.995 82.180 12.705 ;
      RECT 82.440 9.995 82.610 12.705 ;
      RECT 82.870 9.995 83.040 12.705 ;
      RECT 83.300 9.995 83.470 12.705 ;
      RECT 83.730 9.995 83.900 12.705 ;
      RECT 84.165 9.995 84.335 12.705 ;
      RECT 86.305 9.190 86.915 9.520 ;
      RECT 86.305 9.520 86.475 12.705 ;
      RECT 86.745 9.520 86.915 12.705 ;
      RECT 1.400 0.125 153.590 0.535 ;
      RECT 1.400 0.535 1.810 13.580 ;
      RECT 153.180 0.535 153.590 13.580 ;
      RECT 1.400 13.580 153.590 13.990 ;
    LAYER met1 ;
      RECT 2.410 1.135 2.670 6.230 ;
      RECT 2.840 1.935 3.100 6.230 ;
      RECT 11.125 1.935 11.385 6.230 ;
      RECT 27.685 1.935 27.945 6.230 ;
      RECT 44.245 1.935 44.505 6.230 ;
      RECT 60.805 1.935 61.065 6.230 ;
      RECT 77.365 1.935 77.625 6.230 ;
      RECT 93.925 1.935 94.185 6.230 ;
      RECT 110.485 1.935 110.745 6.230 ;
      RECT 127.045 1.935 127.305 6.230 ;
      RECT 143.605 1.935 143.865 6.230 ;
      RECT 151.890 1.935 152.150 6.230 ;
      RECT 152.320 5.125 152.580 6.730 ;
      RECT 69.085 1.935 69.345 7.230 ;
      RECT 85.645 1.935 85.905 7.230 ;
      RECT 19.405 1.935 19.665 7.730 ;
      RECT 35.965 1.935 36.225 7.730 ;
      RECT 52.525 1.935 52.785 7.730 ;
      RECT 102.205 1.935 102.465 7.730 ;
      RECT 118.765 1.935 119.025 7.730 ;
      RECT 135.325 1.935 135.585 7.730 ;
      RECT 75.950 8.260 76.210 9.565 ;
      RECT 79.820 8.260 80.080 9.565 ;
      RECT 84.550 8.260 84.810 9.565 ;
      RECT 70.780 5.760 71.040 12.755 ;
      RECT 71.220 5.760 71.480 12.755 ;
      RECT 72.930 7.260 73.190 12.755 ;
      RECT 73.365 7.760 73.625 12.755 ;
      RECT 73.795 7.260 74.055 12.755 ;
      RECT 74.225 7.760 74.485 12.755 ;
      RECT 74.655 7.260 74.915 12.755 ;
      RECT 75.085 7.760 75.345 12.755 ;
      RECT 75.520 7.260 75.780 12.755 ;
      RECT 77.660 6.760 77.920 12.755 ;
      RECT 78.095 6.260 78.355 12.755 ;
      RECT 78.525 6.760 78.785 12.755 ;
      RECT 78.955 6.260 79.215 12.755 ;
      RECT 79.390 6.760 79.650 12.755 ;
      RECT 81.530 7.260 81.790 12.755 ;
      RECT 81.965 7.760 82.225 12.755 ;
      RECT 82.395 7.260 82.655 12.755 ;
      RECT 82.825 7.760 83.085 12.755 ;
      RECT 83.255 7.260 83.515 12.755 ;
      RECT 83.685 7.760 83.945 12.755 ;
      RECT 84.120 7.260 84.380 12.755 ;
      RECT 86.260 5.760 86.520 12.755 ;
      RECT 86.700 5.760 86.960 12.755 ;
      RECT 1.400 0.535 1.810 13.580 ;
      RECT 153.180 0.535 153.590 13.580 ;
      RECT 1.400 13.580 153.590 13.990 ;
    LAYER met2 ;
      RECT 1.435 5.845 152.220 6.145 ;
      RECT 0.400 6.345 152.650 6.645 ;
      RECT 69.015 6.845 85.975 7.145 ;
      RECT 19.335 7.345 135.655 7.645 ;
      RECT 1.200 7.845 84.015 8.145 ;
      RECT 0.400 8.345 84.880 8.645 ;
  END
END cascode_mirror_long
END LIBRARY
