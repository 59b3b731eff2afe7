VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror
  CLASS BLOCK ;
  FOREIGN cascode_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 128.035 BY 12.115 ;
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
        RECT 1.400 0.125 127.910 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 121.360 1.510 ;
      RECT 2.885 1.985 3.055 4.695 ;
      RECT 13.170 1.985 13.340 4.695 ;
      RECT 23.450 1.985 23.620 4.695 ;
      RECT 33.730 1.985 33.900 4.695 ;
      RECT 44.010 1.985 44.180 4.695 ;
      RECT 54.290 1.985 54.460 4.695 ;
      RECT 64.570 1.985 64.740 4.695 ;
      RECT 74.850 1.985 75.020 4.695 ;
      RECT 85.130 1.985 85.300 4.695 ;
      RECT 95.410 1.985 95.580 4.695 ;
      RECT 105.690 1.985 105.860 4.695 ;
      RECT 115.970 1.985 116.140 4.695 ;
      RECT 126.255 1.985 126.425 4.695 ;
      RECT 18.230 5.170 126.855 5.500 ;
      RECT 57.200 9.190 62.365 9.520 ;
      RECT 64.510 9.190 67.115 9.520 ;
      RECT 69.240 9.190 74.405 9.520 ;
      RECT 53.625 9.190 55.085 9.520 ;
      RECT 53.625 9.520 53.795 10.855 ;
      RECT 54.915 9.520 55.085 10.855 ;
      RECT 56.635 9.845 56.805 10.855 ;
      RECT 57.920 9.845 58.090 10.855 ;
      RECT 59.200 9.845 59.370 10.855 ;
      RECT 60.480 9.845 60.650 10.855 ;
      RECT 61.765 9.845 61.935 10.855 ;
      RECT 63.945 9.845 64.115 10.855 ;
      RECT 65.230 9.845 65.400 10.855 ;
      RECT 66.515 9.845 66.685 10.855 ;
      RECT 68.675 9.845 68.845 10.855 ;
      RECT 69.960 9.845 70.130 10.855 ;
      RECT 71.240 9.845 71.410 10.855 ;
      RECT 72.520 9.845 72.690 10.855 ;
      RECT 73.805 9.845 73.975 10.855 ;
      RECT 75.985 9.190 77.445 9.520 ;
      RECT 75.985 9.520 76.155 10.855 ;
      RECT 77.275 9.520 77.445 10.855 ;
      RECT 1.400 0.125 127.910 0.535 ;
      RECT 1.400 0.535 1.810 11.580 ;
      RECT 127.500 0.535 127.910 11.580 ;
      RECT 1.400 11.580 127.910 11.990 ;
    LAYER met1 ;
      RECT 2.410 1.135 2.670 6.230 ;
      RECT 2.840 1.935 3.100 6.230 ;
      RECT 13.125 1.935 13.385 6.230 ;
      RECT 33.685 1.935 33.945 6.230 ;
      RECT 54.245 1.935 54.505 6.230 ;
      RECT 74.805 1.935 75.065 6.230 ;
      RECT 95.365 1.935 95.625 6.230 ;
      RECT 115.925 1.935 116.185 6.230 ;
      RECT 126.210 1.935 126.470 6.230 ;
      RECT 126.640 5.125 126.900 6.730 ;
      RECT 64.525 1.935 64.785 7.230 ;
      RECT 23.405 1.935 23.665 7.730 ;
      RECT 43.965 1.935 44.225 7.730 ;
      RECT 85.085 1.935 85.345 7.730 ;
      RECT 105.645 1.935 105.905 7.730 ;
      RECT 62.150 8.260 62.410 9.565 ;
      RECT 66.900 8.260 67.160 9.565 ;
      RECT 74.190 8.260 74.450 9.565 ;
      RECT 53.580 5.760 53.840 10.855 ;
      RECT 54.870 5.760 55.130 10.855 ;
      RECT 56.590 7.260 56.850 10.855 ;
      RECT 57.875 7.760 58.135 10.855 ;
      RECT 59.155 7.260 59.415 10.855 ;
      RECT 60.435 7.760 60.695 10.855 ;
      RECT 61.720 7.260 61.980 10.855 ;
      RECT 63.900 6.760 64.160 10.855 ;
      RECT 65.185 6.260 65.445 10.855 ;
      RECT 66.470 6.760 66.730 10.855 ;
      RECT 68.630 7.260 68.890 10.855 ;
      RECT 69.915 7.760 70.175 10.855 ;
      RECT 71.195 7.260 71.455 10.855 ;
      RECT 72.475 7.760 72.735 10.855 ;
      RECT 73.760 7.260 74.020 10.855 ;
      RECT 75.940 5.760 76.200 10.855 ;
      RECT 77.230 5.760 77.490 10.855 ;
      RECT 1.400 0.535 1.810 11.580 ;
      RECT 127.500 0.535 127.910 11.580 ;
      RECT 1.400 11.580 127.910 11.990 ;
    LAYER met2 ;
      RECT 1.435 5.845 126.540 6.145 ;
      RECT 0.400 6.345 126.970 6.645 ;
      RECT 63.830 6.845 66.800 7.145 ;
      RECT 23.335 7.345 105.975 7.645 ;
      RECT 1.200 7.845 72.805 8.145 ;
      RECT 0.400 8.345 74.520 8.645 ;
  END
END cascode_mirror
END LIBRARY
