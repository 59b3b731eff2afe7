VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO integrator
  CLASS BLOCK ;
  FOREIGN integrator ;
  ORIGIN 0.000 0.000 ;
  SIZE 107.970 BY 50.175 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 107.570 18.850 107.970 19.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 107.570 19.850 107.970 20.150 ;
        RECT 107.570 22.850 107.970 23.150 ;
    END
  END VSS
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 55.440 49.775 55.740 50.175 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 59.440 49.775 59.740 50.175 ;
    END
  END INN
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.570 7.345 107.970 7.645 ;
    END
  END IBIAS
  PIN RSTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.570 17.850 107.970 18.150 ;
    END
  END RSTN
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.570 20.850 107.970 21.150 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.570 21.850 107.970 22.150 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 6.920 1.180 105.265 1.510 ;
      RECT 1.855 1.985 2.025 4.695 ;
      RECT 12.140 1.985 12.310 4.695 ;
      RECT 22.420 1.985 22.590 4.695 ;
      RECT 32.700 1.985 32.870 4.695 ;
      RECT 42.980 1.985 43.150 4.695 ;
      RECT 53.260 1.985 53.430 4.695 ;
      RECT 63.540 1.985 63.710 4.695 ;
      RECT 73.820 1.985 73.990 4.695 ;
      RECT 84.100 1.985 84.270 4.695 ;
      RECT 94.380 1.985 94.550 4.695 ;
      RECT 104.665 1.985 104.835 4.695 ;
      RECT 1.425 5.170 89.490 5.500 ;
      RECT 47.485 9.190 50.090 9.520 ;
      RECT 52.235 9.190 57.400 9.520 ;
      RECT 59.525 9.190 62.130 9.520 ;
      RECT 44.465 9.190 45.925 9.520 ;
      RECT 44.465 9.520 44.635 15.735 ;
      RECT 45.755 9.520 45.925 15.735 ;
      RECT 47.915 9.965 48.085 15.735 ;
      RECT 49.200 9.965 49.370 15.735 ;
      RECT 50.485 9.965 50.655 15.735 ;
      RECT 52.665 9.965 52.835 15.735 ;
      RECT 53.950 9.965 54.120 15.735 ;
      RECT 55.230 9.965 55.400 15.735 ;
      RECT 56.510 9.965 56.680 15.735 ;
      RECT 57.795 9.965 57.965 15.735 ;
      RECT 59.955 9.965 60.125 15.735 ;
      RECT 61.240 9.965 61.410 15.735 ;
      RECT 62.525 9.965 62.695 15.735 ;
      RECT 64.245 9.190 65.705 9.520 ;
      RECT 64.245 9.520 64.415 15.735 ;
      RECT 65.535 9.520 65.705 15.735 ;
      RECT 0.370 0.125 106.320 0.535 ;
      RECT 0.370 0.535 0.780 16.580 ;
      RECT 105.910 0.535 106.320 16.580 ;
      RECT 0.370 16.580 106.320 16.990 ;
      RECT 59.805 26.595 61.660 26.925 ;
      RECT 60.235 27.250 60.405 28.260 ;
      RECT 61.020 27.250 61.190 28.260 ;
      RECT 61.805 27.250 61.975 28.260 ;
      RECT 57.655 27.250 57.825 28.585 ;
      RECT 58.445 27.250 58.615 28.585 ;
      RECT 57.655 28.585 58.615 28.915 ;
      RECT 60.550 28.585 62.405 28.915 ;
      RECT 64.105 27.250 64.275 28.585 ;
      RECT 64.895 27.250 65.065 28.585 ;
      RECT 64.105 28.585 65.065 28.915 ;
      RECT 56.460 25.540 66.260 25.950 ;
      RECT 56.460 25.950 56.870 32.245 ;
      RECT 65.850 25.950 66.260 32.245 ;
      RECT 56.460 32.245 66.260 32.655 ;
      RECT 55.370 24.450 67.350 24.860 ;
      RECT 55.370 24.860 55.780 33.335 ;
      RECT 66.940 24.860 67.350 33.335 ;
      RECT 55.370 33.335 67.350 33.745 ;
      RECT 56.795 35.650 74.490 35.980 ;
      RECT 61.010 36.295 61.180 38.325 ;
      RECT 64.790 36.295 64.960 38.325 ;
      RECT 68.570 36.295 68.740 38.325 ;
      RECT 72.350 36.295 72.520 38.325 ;
      RECT 76.130 36.295 76.300 38.325 ;
      RECT 77.940 35.650 80.085 35.980 ;
      RECT 79.915 35.980 80.085 38.325 ;
      RECT 57.225 36.295 57.395 38.640 ;
      RECT 57.225 38.640 59.370 38.970 ;
      RECT 62.820 38.640 80.515 38.970 ;
      RECT 57.225 42.160 67.360 42.490 ;
      RECT 61.440 42.805 61.610 44.835 ;
      RECT 65.220 42.805 65.390 44.835 ;
      RECT 69.000 42.805 69.170 44.835 ;
      RECT 72.780 42.805 72.950 44.835 ;
      RECT 76.560 42.805 76.730 44.835 ;
      RECT 78.370 42.160 80.515 42.490 ;
      RECT 80.345 42.490 80.515 44.835 ;
      RECT 57.655 42.805 57.825 45.150 ;
      RECT 57.655 45.150 59.800 45.480 ;
      RECT 70.810 45.150 80.945 45.480 ;
      RECT 55.740 34.595 82.000 35.005 ;
      RECT 55.740 35.005 56.150 46.125 ;
      RECT 81.590 35.005 82.000 46.125 ;
      RECT 55.740 46.125 82.000 46.535 ;
    LAYER met1 ;
      RECT 1.810 1.935 2.070 6.230 ;
      RECT 12.095 1.935 12.355 6.230 ;
      RECT 32.655 1.935 32.915 6.230 ;
      RECT 53.215 1.935 53.475 6.230 ;
      RECT 73.775 1.935 74.035 6.230 ;
      RECT 94.335 1.935 94.595 6.230 ;
      RECT 104.620 1.935 104.880 6.230 ;
      RECT 105.050 1.135 105.310 6.230 ;
      RECT 1.380 5.125 1.640 6.730 ;
      RECT 42.935 1.935 43.195 7.230 ;
      RECT 63.495 1.935 63.755 7.230 ;
      RECT 22.375 1.935 22.635 7.730 ;
      RECT 84.055 1.935 84.315 7.730 ;
      RECT 47.440 8.260 47.700 9.565 ;
      RECT 52.190 8.260 52.450 9.565 ;
      RECT 59.480 8.260 59.740 9.565 ;
      RECT 44.420 5.760 44.680 15.735 ;
      RECT 45.710 5.760 45.970 15.735 ;
      RECT 47.870 7.260 48.130 15.735 ;
      RECT 49.155 7.760 49.415 15.735 ;
      RECT 50.440 7.260 50.700 15.735 ;
      RECT 52.620 6.760 52.880 15.735 ;
      RECT 53.905 6.260 54.165 15.735 ;
      RECT 55.185 6.760 55.445 15.735 ;
      RECT 56.465 6.260 56.725 15.735 ;
      RECT 57.750 6.760 58.010 15.735 ;
      RECT 59.910 7.260 60.170 15.735 ;
      RECT 61.195 7.760 61.455 15.735 ;
      RECT 62.480 7.260 62.740 15.735 ;
      RECT 64.200 5.760 64.460 15.735 ;
      RECT 65.490 5.760 65.750 15.735 ;
      RECT 60.190 27.250 60.450 29.645 ;
      RECT 62.190 28.540 62.450 30.145 ;
      RECT 60.975 27.250 61.235 30.645 ;
      RECT 59.760 26.550 60.020 31.145 ;
      RECT 61.760 27.250 62.020 31.645 ;
      RECT 56.460 25.540 66.260 25.950 ;
      RECT 57.610 25.950 57.870 28.260 ;
      RECT 58.400 25.950 58.660 28.260 ;
      RECT 64.060 25.950 64.320 28.260 ;
      RECT 64.850 25.950 65.110 28.260 ;
      RECT 56.460 25.950 56.870 32.245 ;
      RECT 65.850 25.950 66.260 32.245 ;
      RECT 56.460 32.245 66.260 32.655 ;
      RECT 80.300 38.595 80.560 39.700 ;
      RECT 64.745 36.265 65.005 40.200 ;
      RECT 60.965 36.265 61.225 40.700 ;
      RECT 68.525 36.265 68.785 40.700 ;
      RECT 76.085 36.265 76.345 40.700 ;
      RECT 72.305 36.265 72.565 41.200 ;
      RECT 56.750 35.605 57.010 41.700 ;
      RECT 57.180 41.230 57.440 42.535 ;
      RECT 61.395 40.230 61.655 44.865 ;
      RECT 65.175 40.730 65.435 44.865 ;
      RECT 68.955 40.230 69.215 44.865 ;
      RECT 72.735 39.730 72.995 44.865 ;
      RECT 76.515 40.230 76.775 44.865 ;
      RECT 80.730 39.230 80.990 45.525 ;
      RECT 0.370 0.125 106.320 0.535 ;
      RECT 0.370 0.535 0.780 16.580 ;
      RECT 105.910 0.535 106.320 16.580 ;
      RECT 0.370 16.580 106.320 16.990 ;
      RECT 60.220 16.990 64.220 24.450 ;
      RECT 55.370 24.450 67.350 24.860 ;
      RECT 55.370 24.860 55.780 33.335 ;
      RECT 66.940 24.860 67.350 33.335 ;
      RECT 55.370 33.335 67.350 33.745 ;
      RECT 55.740 33.745 67.350 34.595 ;
      RECT 55.740 34.595 82.000 35.005 ;
      RECT 57.180 35.005 57.440 38.355 ;
      RECT 79.870 35.005 80.130 38.355 ;
      RECT 55.740 35.005 56.150 46.125 ;
      RECT 57.610 42.775 57.870 46.125 ;
      RECT 80.300 42.775 80.560 46.125 ;
      RECT 81.590 35.005 82.000 46.125 ;
      RECT 55.740 46.125 82.000 46.535 ;
    LAYER met2 ;
      RECT 1.740 5.845 106.285 6.145 ;
      RECT 1.310 6.345 107.720 6.645 ;
      RECT 42.865 6.845 63.825 7.145 ;
      RECT 22.305 7.345 84.385 7.645 ;
      RECT 49.085 7.845 106.920 8.145 ;
      RECT 47.370 8.345 107.720 8.645 ;
      RECT 62.035 19.815 62.405 20.185 ;
      RECT 62.035 22.815 62.405 23.185 ;
      RECT 55.785 24.515 56.155 24.885 ;
      RECT 59.035 25.560 59.405 25.930 ;
      RECT 54.770 29.260 60.520 29.560 ;
      RECT 53.970 29.760 62.520 30.060 ;
      RECT 54.770 30.260 61.305 30.560 ;
      RECT 53.970 30.760 60.090 31.060 ;
      RECT 54.770 31.260 62.090 31.560 ;
      RECT 55.140 39.315 81.060 39.615 ;
      RECT 54.340 39.815 81.060 40.115 ;
      RECT 55.140 40.315 81.060 40.615 ;
      RECT 54.340 40.815 81.060 41.115 ;
      RECT 55.140 41.315 81.060 41.615 ;
    LAYER met3 ;
      RECT 69.340 7.745 69.840 8.245 ;
      RECT 107.270 6.245 107.770 6.745 ;
      RECT 107.370 6.745 107.670 7.345 ;
      RECT 107.370 7.345 107.570 7.645 ;
      RECT 107.370 7.645 107.670 8.245 ;
      RECT 107.270 8.245 107.770 8.745 ;
      RECT 53.970 17.750 54.470 17.850 ;
      RECT 53.970 17.850 107.570 18.150 ;
      RECT 53.970 18.150 54.470 18.250 ;
      RECT 58.970 18.750 59.470 18.850 ;
      RECT 58.970 18.850 107.570 19.150 ;
      RECT 58.970 19.150 59.470 19.250 ;
      RECT 61.970 19.750 62.470 19.850 ;
      RECT 25.555 19.850 107.570 20.150 ;
      RECT 61.970 20.150 62.470 20.250 ;
      RECT 25.455 20.750 25.955 20.850 ;
      RECT 56.970 20.750 57.470 20.850 ;
      RECT 25.455 20.850 107.570 21.150 ;
      RECT 25.455 21.150 25.955 21.250 ;
      RECT 56.970 21.150 57.470 21.250 ;
      RECT 26.455 21.750 26.955 21.850 ;
      RECT 57.970 21.750 58.470 21.850 ;
      RECT 26.455 21.850 107.570 22.150 ;
      RECT 26.455 22.150 26.955 22.250 ;
      RECT 57.970 22.150 58.470 22.250 ;
      RECT 61.970 22.750 62.470 22.850 ;
      RECT 25.555 22.850 107.570 23.150 ;
      RECT 61.970 23.150 62.470 23.250 ;
      RECT 58.970 25.495 59.470 25.995 ;
      RECT 56.970 29.160 57.470 29.660 ;
      RECT 53.970 29.660 54.470 30.160 ;
      RECT 53.970 30.660 54.470 31.160 ;
      RECT 57.970 31.160 58.470 31.660 ;
      RECT 55.340 39.215 55.840 39.715 ;
      RECT 57.970 39.715 58.470 40.215 ;
      RECT 69.340 40.215 69.840 40.715 ;
      RECT 56.970 40.715 57.470 41.215 ;
      RECT 59.340 41.215 59.840 41.715 ;
      RECT 0.000 24.450 56.220 24.950 ;
      RECT 0.000 24.950 24.625 37.010 ;
      RECT 27.785 24.950 52.410 37.010 ;
      RECT 0.000 37.010 25.225 37.510 ;
      RECT 27.185 37.010 52.410 37.510 ;
      RECT 0.000 37.510 24.625 49.575 ;
      RECT 27.785 37.510 52.410 49.575 ;
    LAYER met4 ;
      RECT 58.970 18.750 59.470 19.250 ;
      RECT 59.070 19.250 59.370 25.495 ;
      RECT 58.970 25.495 59.470 25.995 ;
      RECT 53.970 17.750 54.470 18.250 ;
      RECT 54.070 18.250 54.370 29.660 ;
      RECT 53.970 29.660 54.470 30.160 ;
      RECT 54.070 30.160 54.370 30.660 ;
      RECT 53.970 30.660 54.470 31.160 ;
      RECT 57.970 21.750 58.470 22.250 ;
      RECT 58.070 22.250 58.370 31.160 ;
      RECT 57.970 31.160 58.470 31.660 ;
      RECT 58.070 31.660 58.370 39.715 ;
      RECT 57.970 39.715 58.470 40.215 ;
      RECT 69.340 7.745 69.840 8.245 ;
      RECT 69.440 8.245 69.740 40.215 ;
      RECT 69.340 40.215 69.840 40.715 ;
      RECT 56.970 20.750 57.470 21.250 ;
      RECT 57.070 21.250 57.370 29.160 ;
      RECT 56.970 29.160 57.470 29.660 ;
      RECT 57.070 29.660 57.370 40.715 ;
      RECT 56.970 40.715 57.470 41.215 ;
      RECT 55.340 39.215 55.840 39.715 ;
      RECT 55.440 39.715 55.740 49.775 ;
      RECT 59.440 39.315 59.740 41.215 ;
      RECT 59.340 41.215 59.840 41.715 ;
      RECT 59.440 41.715 59.740 49.775 ;
      RECT 25.455 20.750 25.955 21.250 ;
      RECT 0.215 25.165 24.410 25.450 ;
      RECT 25.555 21.250 25.855 25.450 ;
      RECT 0.215 25.450 25.855 25.950 ;
      RECT 0.215 25.950 24.410 49.360 ;
      RECT 12.065 49.360 12.565 50.175 ;
      RECT 26.455 21.750 26.955 22.250 ;
      RECT 26.555 22.250 26.855 25.450 ;
      RECT 28.000 25.165 52.195 25.450 ;
      RECT 26.555 25.450 52.195 25.950 ;
      RECT 28.000 25.950 52.195 49.360 ;
      RECT 39.845 49.360 40.345 50.175 ;
  END
END integrator
END LIBRARY
