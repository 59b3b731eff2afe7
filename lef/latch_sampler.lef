VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO latch_sampler
  CLASS BLOCK ;
  FOREIGN latch_sampler ;
  ORIGIN 0.000 0.000 ;
  SIZE 43.680 BY 28.955 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 11.850 16.610 31.830 17.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 10.760 0.125 32.920 0.535 ;
    END
  END VSS
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.210 0.000 10.510 0.400 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.170 0.000 33.470 0.400 ;
    END
  END INN
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.130 0.400 18.430 ;
    END
  END CLK
  PIN DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 37.410 28.555 37.710 28.955 ;
    END
  END DOUT
  OBS
    LAYER li1 ;
      RECT 21.755 1.330 21.925 3.700 ;
      RECT 21.755 4.835 22.505 5.005 ;
      RECT 21.755 5.005 21.925 5.335 ;
      RECT 21.175 5.335 21.925 5.505 ;
      RECT 21.755 5.835 22.505 6.005 ;
      RECT 21.755 6.005 21.925 6.335 ;
      RECT 21.175 6.335 21.925 6.505 ;
      RECT 21.755 6.835 22.505 7.005 ;
      RECT 21.755 7.005 21.925 7.335 ;
      RECT 21.175 7.335 21.925 7.505 ;
      RECT 21.755 8.840 21.925 11.210 ;
      RECT 21.675 11.985 22.005 12.155 ;
      RECT 21.675 14.275 22.005 14.445 ;
      RECT 20.970 13.050 21.300 14.875 ;
      RECT 22.380 13.050 22.710 14.875 ;
      RECT 11.850 16.610 31.830 17.020 ;
      RECT 11.850 17.020 12.260 23.865 ;
      RECT 31.420 17.020 31.830 23.865 ;
      RECT 11.850 23.865 31.830 24.275 ;
      RECT 10.760 0.125 32.920 0.535 ;
      RECT 10.760 0.535 11.170 15.520 ;
      RECT 32.510 0.535 32.920 15.520 ;
      RECT 10.760 15.520 32.920 15.930 ;
      RECT 10.760 15.930 11.170 24.955 ;
      RECT 32.510 15.930 32.920 24.955 ;
      RECT 10.760 24.955 32.920 25.365 ;
      RECT 37.475 17.445 37.645 17.775 ;
      RECT 38.260 17.445 38.430 17.775 ;
      RECT 39.045 17.445 39.215 17.775 ;
      RECT 41.345 16.740 42.305 17.070 ;
      RECT 41.345 17.070 41.515 17.775 ;
      RECT 42.135 17.070 42.305 17.775 ;
      RECT 37.045 18.150 38.900 18.480 ;
      RECT 22.070 20.475 23.395 20.805 ;
      RECT 37.475 20.970 37.645 21.300 ;
      RECT 38.265 20.970 38.435 21.300 ;
      RECT 24.850 21.475 25.925 21.805 ;
      RECT 27.130 21.475 28.205 21.805 ;
      RECT 34.895 20.970 35.065 21.675 ;
      RECT 35.685 20.970 35.855 21.675 ;
      RECT 34.895 21.675 35.855 22.005 ;
      RECT 37.790 21.675 38.865 22.005 ;
      RECT 40.485 20.970 40.655 21.675 ;
      RECT 41.275 20.970 41.445 21.675 ;
      RECT 40.485 21.675 41.445 22.005 ;
      RECT 25.280 22.130 25.450 23.140 ;
      RECT 26.070 22.130 26.240 23.140 ;
      RECT 27.560 22.130 27.730 23.140 ;
      RECT 28.350 22.130 28.520 23.140 ;
      RECT 22.500 21.120 22.670 23.150 ;
      RECT 23.790 21.120 23.960 23.150 ;
      RECT 33.700 14.595 43.500 15.005 ;
      RECT 33.700 15.005 34.110 19.125 ;
      RECT 43.090 15.005 43.500 19.125 ;
      RECT 33.700 19.125 43.500 19.535 ;
      RECT 33.700 19.535 42.640 20.195 ;
      RECT 33.700 20.195 34.110 23.240 ;
      RECT 42.230 20.195 42.640 23.240 ;
      RECT 33.700 23.240 42.640 23.650 ;
      RECT 37.790 16.740 39.645 17.070 ;
      RECT 34.895 16.740 35.855 17.070 ;
      RECT 34.895 17.070 35.065 17.775 ;
      RECT 35.685 17.070 35.855 17.775 ;
      RECT 37.790 25.975 38.865 26.305 ;
      RECT 34.895 25.975 35.855 26.305 ;
      RECT 34.895 26.305 35.065 27.640 ;
      RECT 35.685 26.305 35.855 27.640 ;
      RECT 37.475 26.630 37.645 27.640 ;
      RECT 38.265 26.630 38.435 27.640 ;
      RECT 40.485 25.975 41.445 26.305 ;
      RECT 40.485 26.305 40.655 27.640 ;
      RECT 41.275 26.305 41.445 27.640 ;
      RECT 33.700 24.330 42.640 24.740 ;
      RECT 33.700 24.740 34.110 28.365 ;
      RECT 42.230 24.740 42.640 28.365 ;
      RECT 33.700 28.365 42.640 28.775 ;
      RECT 20.285 20.475 21.610 20.805 ;
      RECT 4.035 16.740 5.890 17.070 ;
      RECT 1.375 16.740 2.335 17.070 ;
      RECT 1.375 17.070 1.545 17.775 ;
      RECT 2.165 17.070 2.335 17.775 ;
      RECT 4.465 17.445 4.635 17.775 ;
      RECT 19.720 21.120 19.890 23.150 ;
      RECT 21.010 21.120 21.180 23.150 ;
      RECT 15.475 21.475 16.550 21.805 ;
      RECT 17.755 21.475 18.830 21.805 ;
      RECT 5.250 17.445 5.420 17.775 ;
      RECT 6.035 17.445 6.205 17.775 ;
      RECT 4.780 18.150 6.635 18.480 ;
      RECT 7.825 16.740 8.785 17.070 ;
      RECT 7.825 17.070 7.995 17.775 ;
      RECT 8.615 17.070 8.785 17.775 ;
      RECT 0.180 14.595 9.980 15.005 ;
      RECT 0.180 15.005 0.590 19.125 ;
      RECT 9.570 15.005 9.980 19.125 ;
      RECT 0.180 19.125 9.980 19.535 ;
      RECT 15.160 22.130 15.330 23.140 ;
      RECT 15.950 22.130 16.120 23.140 ;
      RECT 17.440 22.130 17.610 23.140 ;
      RECT 18.230 22.130 18.400 23.140 ;
      RECT 4.780 9.950 6.635 10.280 ;
      RECT 15.685 8.115 18.145 8.445 ;
      RECT 15.685 8.445 15.855 11.210 ;
      RECT 17.975 8.445 18.145 11.210 ;
      RECT 19.465 8.840 19.635 11.210 ;
      RECT 7.825 1.310 7.995 2.015 ;
      RECT 8.615 1.310 8.785 2.015 ;
      RECT 7.825 2.015 8.785 2.345 ;
      RECT 4.465 10.605 4.635 11.615 ;
      RECT 5.250 10.605 5.420 11.615 ;
      RECT 6.035 10.605 6.205 11.615 ;
      RECT 12.905 1.250 13.075 3.280 ;
      RECT 1.375 10.605 1.545 11.940 ;
      RECT 2.165 10.605 2.335 11.940 ;
      RECT 1.375 11.940 2.335 12.270 ;
      RECT 4.035 11.940 5.890 12.270 ;
      RECT 7.825 10.605 7.995 11.940 ;
      RECT 8.615 10.605 8.785 11.940 ;
      RECT 7.825 11.940 8.785 12.270 ;
      RECT 1.040 4.670 9.980 5.080 ;
      RECT 1.040 5.080 1.450 8.125 ;
      RECT 9.570 5.080 9.980 8.125 ;
      RECT 1.040 8.125 9.980 8.895 ;
      RECT 0.180 8.895 9.980 9.305 ;
      RECT 0.180 9.305 0.590 13.505 ;
      RECT 9.570 9.305 9.980 13.505 ;
      RECT 0.180 13.505 9.980 13.915 ;
      RECT 14.195 1.250 14.365 3.280 ;
      RECT 19.465 1.330 19.635 3.700 ;
      RECT 5.245 1.310 5.415 1.640 ;
      RECT 13.470 3.595 14.795 3.925 ;
      RECT 1.040 0.125 9.980 0.535 ;
      RECT 1.040 0.535 1.450 3.580 ;
      RECT 9.570 0.535 9.980 3.580 ;
      RECT 1.040 3.580 9.980 3.990 ;
      RECT 15.685 1.330 15.855 4.095 ;
      RECT 17.975 1.330 18.145 4.095 ;
      RECT 15.685 4.095 18.145 4.425 ;
      RECT 19.035 4.095 20.860 4.425 ;
      RECT 21.175 4.835 21.505 5.005 ;
      RECT 6.035 1.310 6.205 1.640 ;
      RECT 21.175 5.835 21.505 6.005 ;
      RECT 2.235 1.310 2.405 2.015 ;
      RECT 3.025 1.310 3.195 2.015 ;
      RECT 2.235 2.015 3.195 2.345 ;
      RECT 4.815 6.315 5.890 6.645 ;
      RECT 21.175 6.835 21.505 7.005 ;
      RECT 2.235 6.315 3.195 6.645 ;
      RECT 2.235 6.645 2.405 7.350 ;
      RECT 3.025 6.645 3.195 7.350 ;
      RECT 5.245 7.020 5.415 7.350 ;
      RECT 6.035 7.020 6.205 7.350 ;
      RECT 7.825 6.315 8.785 6.645 ;
      RECT 7.825 6.645 7.995 7.350 ;
      RECT 8.615 6.645 8.785 7.350 ;
      RECT 4.815 2.015 5.890 2.345 ;
      RECT 19.035 8.115 20.860 8.445 ;
      RECT 37.475 10.605 37.645 11.615 ;
      RECT 38.260 10.605 38.430 11.615 ;
      RECT 39.045 10.605 39.215 11.615 ;
      RECT 37.790 6.315 38.865 6.645 ;
      RECT 28.885 3.595 30.210 3.925 ;
      RECT 38.265 1.310 38.435 1.640 ;
      RECT 33.700 0.125 42.640 0.535 ;
      RECT 33.700 0.535 34.110 3.580 ;
      RECT 42.230 0.535 42.640 3.580 ;
      RECT 33.700 3.580 42.640 3.990 ;
      RECT 34.895 10.605 35.065 11.940 ;
      RECT 35.685 10.605 35.855 11.940 ;
      RECT 34.895 11.940 35.855 12.270 ;
      RECT 37.790 11.940 39.645 12.270 ;
      RECT 41.345 10.605 41.515 11.940 ;
      RECT 42.135 10.605 42.305 11.940 ;
      RECT 41.345 11.940 42.305 12.270 ;
      RECT 37.475 1.310 37.645 1.640 ;
      RECT 33.700 4.670 42.640 5.080 ;
      RECT 33.700 5.080 34.110 8.125 ;
      RECT 42.230 5.080 42.640 8.125 ;
      RECT 33.700 8.125 42.640 8.895 ;
      RECT 33.700 8.895 43.500 9.305 ;
      RECT 33.700 9.305 34.110 13.505 ;
      RECT 43.090 9.305 43.500 13.505 ;
      RECT 33.700 13.505 43.500 13.915 ;
      RECT 29.315 1.250 29.485 3.280 ;
      RECT 34.895 6.315 35.855 6.645 ;
      RECT 34.895 6.645 35.065 7.350 ;
      RECT 35.685 6.645 35.855 7.350 ;
      RECT 37.475 7.020 37.645 7.350 ;
      RECT 38.265 7.020 38.435 7.350 ;
      RECT 40.485 6.315 41.445 6.645 ;
      RECT 40.485 6.645 40.655 7.350 ;
      RECT 41.275 6.645 41.445 7.350 ;
      RECT 22.820 4.095 24.645 4.425 ;
      RECT 22.175 7.335 22.505 7.505 ;
      RECT 25.535 1.330 25.705 4.095 ;
      RECT 27.825 1.330 27.995 4.095 ;
      RECT 25.535 4.095 27.995 4.425 ;
      RECT 22.820 8.115 24.645 8.445 ;
      RECT 30.605 1.250 30.775 3.280 ;
      RECT 37.045 9.950 38.900 10.280 ;
      RECT 34.895 1.310 35.065 2.015 ;
      RECT 35.685 1.310 35.855 2.015 ;
      RECT 34.895 2.015 35.855 2.345 ;
      RECT 22.175 5.335 22.505 5.505 ;
      RECT 37.790 2.015 38.865 2.345 ;
      RECT 24.045 8.840 24.215 11.210 ;
      RECT 25.535 8.115 27.995 8.445 ;
      RECT 25.535 8.445 25.705 11.210 ;
      RECT 27.825 8.445 27.995 11.210 ;
      RECT 24.045 1.330 24.215 3.700 ;
      RECT 22.175 6.335 22.505 6.505 ;
      RECT 40.485 1.310 40.655 2.015 ;
      RECT 41.275 1.310 41.445 2.015 ;
      RECT 40.485 2.015 41.445 2.345 ;
    LAYER met1 ;
      RECT 4.770 1.970 5.030 2.980 ;
      RECT 5.990 1.310 6.250 2.980 ;
      RECT 37.430 1.310 37.690 2.980 ;
      RECT 38.650 1.970 38.910 2.980 ;
      RECT 15.640 0.535 15.900 3.740 ;
      RECT 17.930 0.535 18.190 3.740 ;
      RECT 25.490 0.535 25.750 3.740 ;
      RECT 27.780 0.535 28.040 3.740 ;
      RECT 18.990 4.050 19.250 4.790 ;
      RECT 18.960 4.790 19.280 5.050 ;
      RECT 24.430 4.050 24.690 4.790 ;
      RECT 24.400 4.790 24.720 5.050 ;
      RECT 21.210 4.760 21.470 5.080 ;
      RECT 22.210 4.760 22.470 5.080 ;
      RECT 21.210 5.260 21.470 5.580 ;
      RECT 22.210 5.260 22.470 5.580 ;
      RECT 19.420 1.290 19.680 5.790 ;
      RECT 19.390 5.790 19.710 6.050 ;
      RECT 24.000 1.290 24.260 5.790 ;
      RECT 23.970 5.790 24.290 6.050 ;
      RECT 21.210 5.760 21.470 6.080 ;
      RECT 22.210 5.760 22.470 6.080 ;
      RECT 21.210 6.260 21.470 6.580 ;
      RECT 22.210 6.260 22.470 6.580 ;
      RECT 4.770 5.680 5.030 6.690 ;
      RECT 38.650 5.680 38.910 6.690 ;
      RECT 21.210 6.760 21.470 7.080 ;
      RECT 22.210 6.760 22.470 7.080 ;
      RECT 5.990 5.680 6.250 7.350 ;
      RECT 37.430 5.680 37.690 7.350 ;
      RECT 21.210 7.260 21.470 7.580 ;
      RECT 22.210 7.260 22.470 7.580 ;
      RECT 12.860 1.220 13.120 8.155 ;
      RECT 14.150 1.220 14.410 8.155 ;
      RECT 14.580 3.550 14.840 8.155 ;
      RECT 28.840 3.550 29.100 8.155 ;
      RECT 29.270 1.220 29.530 8.155 ;
      RECT 30.560 1.220 30.820 8.155 ;
      RECT 18.960 5.290 19.280 5.550 ;
      RECT 18.990 5.550 19.250 8.490 ;
      RECT 24.400 5.290 24.720 5.550 ;
      RECT 24.430 5.550 24.690 8.490 ;
      RECT 19.390 6.290 19.710 6.550 ;
      RECT 19.420 6.550 19.680 11.250 ;
      RECT 23.970 6.290 24.290 6.550 ;
      RECT 24.000 6.550 24.260 11.250 ;
      RECT 5.205 10.605 5.465 11.615 ;
      RECT 38.215 10.605 38.475 11.615 ;
      RECT 21.710 1.290 21.970 11.940 ;
      RECT 21.675 11.940 22.005 12.200 ;
      RECT 3.990 11.895 4.250 12.905 ;
      RECT 5.990 10.605 6.250 12.905 ;
      RECT 6.420 9.905 6.680 12.905 ;
      RECT 37.000 9.905 37.260 12.905 ;
      RECT 37.430 10.605 37.690 12.905 ;
      RECT 39.430 11.895 39.690 12.905 ;
      RECT 1.040 4.670 9.980 5.080 ;
      RECT 1.040 5.080 1.450 8.125 ;
      RECT 2.190 7.020 2.450 8.125 ;
      RECT 2.980 7.020 3.240 8.125 ;
      RECT 5.200 7.020 5.460 8.125 ;
      RECT 7.780 7.020 8.040 8.125 ;
      RECT 8.570 7.020 8.830 8.125 ;
      RECT 9.570 5.080 9.980 8.125 ;
      RECT 1.040 8.125 9.980 8.895 ;
      RECT 0.180 8.895 9.980 9.305 ;
      RECT 1.330 9.305 1.590 11.615 ;
      RECT 2.120 9.305 2.380 11.615 ;
      RECT 4.420 9.305 4.680 11.615 ;
      RECT 7.780 9.305 8.040 11.615 ;
      RECT 8.570 9.305 8.830 11.615 ;
      RECT 0.180 9.305 0.590 13.505 ;
      RECT 9.570 9.305 9.980 13.505 ;
      RECT 0.180 13.505 9.980 13.915 ;
      RECT 33.700 4.670 42.640 5.080 ;
      RECT 33.700 5.080 34.110 8.125 ;
      RECT 34.850 7.020 35.110 8.125 ;
      RECT 35.640 7.020 35.900 8.125 ;
      RECT 38.220 7.020 38.480 8.125 ;
      RECT 40.440 7.020 40.700 8.125 ;
      RECT 41.230 7.020 41.490 8.125 ;
      RECT 42.230 5.080 42.640 8.125 ;
      RECT 33.700 8.125 42.640 8.895 ;
      RECT 33.700 8.895 43.500 9.305 ;
      RECT 34.850 9.305 35.110 11.615 ;
      RECT 35.640 9.305 35.900 11.615 ;
      RECT 39.000 9.305 39.260 11.615 ;
      RECT 41.300 9.305 41.560 11.615 ;
      RECT 42.090 9.305 42.350 11.615 ;
      RECT 33.700 9.305 34.110 13.505 ;
      RECT 43.090 9.305 43.500 13.505 ;
      RECT 33.700 13.505 43.500 13.915 ;
      RECT 20.925 14.660 21.345 14.920 ;
      RECT 22.335 14.660 22.755 14.920 ;
      RECT 3.990 15.605 4.250 17.115 ;
      RECT 39.430 15.605 39.690 17.115 ;
      RECT 4.420 16.105 4.680 17.775 ;
      RECT 5.990 16.105 6.250 17.775 ;
      RECT 37.430 16.105 37.690 17.775 ;
      RECT 39.000 16.105 39.260 17.775 ;
      RECT 6.420 15.605 6.680 18.525 ;
      RECT 37.000 15.605 37.260 18.525 ;
      RECT 12.860 17.620 13.120 19.015 ;
      RECT 30.560 17.620 30.820 19.015 ;
      RECT 14.580 17.620 14.840 19.515 ;
      RECT 28.840 17.620 29.100 19.515 ;
      RECT 14.150 17.620 14.410 20.015 ;
      RECT 29.270 17.620 29.530 20.015 ;
      RECT 21.395 19.045 21.655 20.850 ;
      RECT 22.025 19.045 22.285 20.850 ;
      RECT 16.335 18.045 16.595 21.850 ;
      RECT 18.615 18.045 18.875 21.850 ;
      RECT 24.805 18.045 25.065 21.850 ;
      RECT 27.085 18.045 27.345 21.850 ;
      RECT 37.430 20.970 37.690 22.640 ;
      RECT 38.650 21.630 38.910 22.640 ;
      RECT 15.905 19.545 16.165 23.140 ;
      RECT 18.185 18.545 18.445 23.140 ;
      RECT 25.235 18.545 25.495 23.140 ;
      RECT 27.515 19.545 27.775 23.140 ;
      RECT 20.965 18.545 21.225 23.180 ;
      RECT 22.455 18.545 22.715 23.180 ;
      RECT 11.850 17.020 12.260 23.865 ;
      RECT 15.115 22.130 15.375 23.865 ;
      RECT 17.395 22.130 17.655 23.865 ;
      RECT 19.675 21.090 19.935 23.865 ;
      RECT 23.745 21.090 24.005 23.865 ;
      RECT 26.025 22.130 26.285 23.865 ;
      RECT 28.305 22.130 28.565 23.865 ;
      RECT 31.420 17.020 31.830 23.865 ;
      RECT 11.850 23.865 31.830 24.275 ;
      RECT 1.040 0.125 10.760 0.535 ;
      RECT 32.920 0.125 42.640 0.535 ;
      RECT 2.190 0.535 2.450 1.640 ;
      RECT 2.980 0.535 3.240 1.640 ;
      RECT 5.200 0.535 5.460 1.640 ;
      RECT 7.780 0.535 8.040 1.640 ;
      RECT 8.570 0.535 8.830 1.640 ;
      RECT 34.850 0.535 35.110 1.640 ;
      RECT 35.640 0.535 35.900 1.640 ;
      RECT 38.220 0.535 38.480 1.640 ;
      RECT 40.440 0.535 40.700 1.640 ;
      RECT 41.230 0.535 41.490 1.640 ;
      RECT 1.040 0.535 1.450 3.580 ;
      RECT 9.570 0.535 9.980 3.580 ;
      RECT 33.700 0.535 34.110 3.580 ;
      RECT 42.230 0.535 42.640 3.580 ;
      RECT 1.040 3.580 9.980 3.990 ;
      RECT 33.700 3.580 42.640 3.990 ;
      RECT 0.180 14.595 9.980 15.005 ;
      RECT 33.700 14.595 43.500 15.005 ;
      RECT 10.760 0.535 11.170 15.520 ;
      RECT 15.640 8.800 15.900 15.520 ;
      RECT 17.930 8.800 18.190 15.520 ;
      RECT 21.675 14.230 22.005 15.520 ;
      RECT 25.490 8.800 25.750 15.520 ;
      RECT 27.780 8.800 28.040 15.520 ;
      RECT 32.510 0.535 32.920 15.520 ;
      RECT 10.760 15.520 32.920 15.930 ;
      RECT 0.180 15.005 0.590 19.125 ;
      RECT 1.330 17.445 1.590 19.125 ;
      RECT 2.120 17.445 2.380 19.125 ;
      RECT 5.205 17.445 5.465 19.125 ;
      RECT 7.780 17.445 8.040 19.125 ;
      RECT 8.570 17.445 8.830 19.125 ;
      RECT 9.570 15.005 9.980 19.125 ;
      RECT 10.760 15.930 11.170 19.125 ;
      RECT 32.510 15.930 32.920 19.125 ;
      RECT 33.700 15.005 34.110 19.125 ;
      RECT 34.850 17.445 35.110 19.125 ;
      RECT 35.640 17.445 35.900 19.125 ;
      RECT 38.215 17.445 38.475 19.125 ;
      RECT 41.300 17.445 41.560 19.125 ;
      RECT 42.090 17.445 42.350 19.125 ;
      RECT 43.090 15.005 43.500 19.125 ;
      RECT 0.180 19.125 11.170 19.535 ;
      RECT 32.510 19.125 43.500 19.535 ;
      RECT 32.510 19.535 32.920 19.785 ;
      RECT 33.700 19.535 42.640 19.785 ;
      RECT 32.510 19.785 42.640 20.195 ;
      RECT 34.850 20.195 35.110 21.300 ;
      RECT 35.640 20.195 35.900 21.300 ;
      RECT 38.220 20.195 38.480 21.300 ;
      RECT 40.440 20.195 40.700 21.300 ;
      RECT 41.230 20.195 41.490 21.300 ;
      RECT 33.700 20.195 34.110 23.240 ;
      RECT 42.230 20.195 42.640 23.240 ;
      RECT 33.700 23.240 42.640 23.650 ;
      RECT 10.760 19.535 11.170 24.955 ;
      RECT 32.510 20.195 32.920 24.955 ;
      RECT 10.760 24.955 32.920 25.365 ;
      RECT 38.650 25.340 38.910 26.350 ;
      RECT 37.430 25.340 37.690 27.640 ;
      RECT 33.700 24.330 42.640 24.740 ;
      RECT 33.700 24.740 34.110 28.365 ;
      RECT 34.850 26.630 35.110 28.365 ;
      RECT 35.640 26.630 35.900 28.365 ;
      RECT 38.220 26.630 38.480 28.365 ;
      RECT 40.440 26.630 40.700 28.365 ;
      RECT 41.230 26.630 41.490 28.365 ;
      RECT 42.230 24.740 42.640 28.365 ;
      RECT 33.700 28.365 42.640 28.775 ;
    LAYER met2 ;
      RECT 22.140 4.770 33.520 5.070 ;
      RECT 18.920 5.270 21.540 5.570 ;
      RECT 10.160 4.770 21.990 5.070 ;
      RECT 21.690 5.070 21.990 5.270 ;
      RECT 21.690 5.270 24.760 5.570 ;
      RECT 4.770 2.660 5.030 4.530 ;
      RECT 4.750 4.530 5.050 4.930 ;
      RECT 4.770 4.930 5.030 6.000 ;
      RECT 5.990 2.660 6.250 3.730 ;
      RECT 5.970 3.730 6.270 4.130 ;
      RECT 5.990 4.130 6.250 6.000 ;
      RECT 37.430 2.660 37.690 3.730 ;
      RECT 37.410 3.730 37.710 4.130 ;
      RECT 37.430 4.130 37.690 6.000 ;
      RECT 38.650 2.660 38.910 4.530 ;
      RECT 38.630 4.530 38.930 4.930 ;
      RECT 38.650 4.930 38.910 6.000 ;
      RECT 22.140 5.770 29.600 6.070 ;
      RECT 19.350 6.270 21.540 6.570 ;
      RECT 14.080 5.770 21.990 6.070 ;
      RECT 21.690 6.070 21.990 6.270 ;
      RECT 21.690 6.270 24.330 6.570 ;
      RECT 22.140 6.770 33.520 7.070 ;
      RECT 14.510 7.270 21.540 7.570 ;
      RECT 10.160 6.770 21.990 7.070 ;
      RECT 21.690 7.070 21.990 7.270 ;
      RECT 21.690 7.270 29.170 7.570 ;
      RECT 3.990 12.585 4.250 14.455 ;
      RECT 3.970 14.455 4.270 14.855 ;
      RECT 3.990 14.855 4.250 15.925 ;
      RECT 6.420 12.585 6.680 14.455 ;
      RECT 6.400 14.455 6.700 14.855 ;
      RECT 6.420 14.855 6.680 15.925 ;
      RECT 37.000 12.585 37.260 14.455 ;
      RECT 36.980 14.455 37.280 14.855 ;
      RECT 37.000 14.855 37.260 15.925 ;
      RECT 39.430 12.585 39.690 14.455 ;
      RECT 39.410 14.455 39.710 14.855 ;
      RECT 39.430 14.855 39.690 15.925 ;
      RECT 5.990 12.585 6.250 13.655 ;
      RECT 5.970 13.655 6.270 14.055 ;
      RECT 5.990 14.055 6.250 16.135 ;
      RECT 4.390 16.135 6.280 16.395 ;
      RECT 5.990 16.395 6.250 16.425 ;
      RECT 37.430 12.585 37.690 13.655 ;
      RECT 37.410 13.655 37.710 14.055 ;
      RECT 37.430 14.055 37.690 16.135 ;
      RECT 37.400 16.135 39.290 16.395 ;
      RECT 37.430 16.395 37.690 16.425 ;
      RECT 9.615 8.170 9.935 8.490 ;
      RECT 9.645 8.490 9.905 16.685 ;
      RECT 11.895 16.655 12.215 16.685 ;
      RECT 9.645 16.685 12.215 16.945 ;
      RECT 11.895 16.945 12.215 16.975 ;
      RECT 33.745 8.170 34.065 8.490 ;
      RECT 31.465 16.655 31.785 16.685 ;
      RECT 33.775 8.490 34.035 16.685 ;
      RECT 31.465 16.685 34.035 16.945 ;
      RECT 31.465 16.945 31.785 16.975 ;
      RECT 12.860 7.760 13.120 17.940 ;
      RECT 14.150 7.760 14.410 17.940 ;
      RECT 14.580 7.760 14.840 17.940 ;
      RECT 28.840 7.760 29.100 17.940 ;
      RECT 29.270 7.760 29.530 17.940 ;
      RECT 30.560 7.760 30.820 17.940 ;
      RECT 21.005 14.630 21.265 18.130 ;
      RECT 22.415 14.630 22.675 18.130 ;
      RECT 10.160 18.130 33.520 18.430 ;
      RECT 12.790 18.630 21.295 18.930 ;
      RECT 22.385 18.630 30.890 18.930 ;
      RECT 14.510 19.130 21.725 19.430 ;
      RECT 21.955 19.130 29.170 19.430 ;
      RECT 14.080 19.630 16.235 19.930 ;
      RECT 27.445 19.630 29.600 19.930 ;
      RECT 31.465 23.910 31.785 24.230 ;
      RECT 31.495 24.230 31.755 24.405 ;
      RECT 33.745 24.375 34.065 24.405 ;
      RECT 31.495 24.405 34.065 24.665 ;
      RECT 33.745 24.665 34.065 24.695 ;
      RECT 37.430 22.320 37.690 23.390 ;
      RECT 37.410 23.390 37.710 23.790 ;
      RECT 37.430 23.790 37.690 25.660 ;
      RECT 38.650 22.320 38.910 24.190 ;
      RECT 38.630 24.190 38.930 24.590 ;
      RECT 38.650 24.590 38.910 25.660 ;
    LAYER met3 ;
      RECT 10.210 0.400 10.510 4.670 ;
      RECT 10.110 4.670 10.610 5.170 ;
      RECT 33.170 0.400 33.470 4.670 ;
      RECT 33.070 4.670 33.570 5.170 ;
      RECT 4.650 4.480 5.150 4.980 ;
      RECT 4.750 4.980 5.050 6.770 ;
      RECT 10.110 6.670 10.610 6.770 ;
      RECT 4.750 6.770 10.610 7.070 ;
      RECT 10.110 7.070 10.610 7.170 ;
      RECT 38.530 4.480 39.030 4.980 ;
      RECT 33.070 6.670 33.570 6.770 ;
      RECT 38.630 4.980 38.930 6.770 ;
      RECT 33.070 6.770 38.930 7.070 ;
      RECT 33.070 7.070 33.570 7.170 ;
      RECT 37.310 13.605 37.810 14.105 ;
      RECT 5.870 3.680 6.370 3.780 ;
      RECT 3.970 3.780 6.370 4.080 ;
      RECT 5.870 4.080 6.370 4.180 ;
      RECT 3.970 4.080 4.270 14.405 ;
      RECT 3.870 14.405 4.370 14.905 ;
      RECT 6.300 14.405 6.800 14.905 ;
      RECT 37.310 3.680 37.810 3.780 ;
      RECT 37.310 3.780 39.710 4.080 ;
      RECT 37.310 4.080 37.810 4.180 ;
      RECT 39.410 4.080 39.710 14.405 ;
      RECT 39.310 14.405 39.810 14.905 ;
      RECT 10.110 18.030 10.610 18.130 ;
      RECT 0.400 18.130 10.610 18.430 ;
      RECT 10.110 18.430 10.610 18.530 ;
      RECT 5.870 13.605 6.370 13.705 ;
      RECT 5.270 13.705 6.370 14.005 ;
      RECT 5.870 14.005 6.370 14.105 ;
      RECT 36.880 14.405 37.380 14.905 ;
      RECT 5.270 14.005 5.570 15.415 ;
      RECT 36.980 14.905 37.280 15.415 ;
      RECT 5.270 15.415 38.930 15.715 ;
      RECT 38.630 15.715 38.930 24.140 ;
      RECT 38.530 24.140 39.030 24.640 ;
      RECT 37.310 23.340 37.810 23.840 ;
      RECT 37.410 23.840 37.710 28.555 ;
    LAYER met4 ;
      RECT 37.310 13.605 37.810 13.705 ;
      RECT 6.400 13.705 37.810 14.005 ;
      RECT 37.310 14.005 37.810 14.105 ;
      RECT 6.400 14.005 6.700 14.405 ;
      RECT 6.300 14.405 6.800 14.905 ;
  END
END latch_sampler
END LIBRARY
