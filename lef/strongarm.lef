VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO strongarm
  CLASS BLOCK ;
  FOREIGN strongarm ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.360 BY 25.490 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.690 16.610 21.670 17.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.600 0.125 22.760 0.535 ;
    END
  END VSS
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.770 0.400 5.070 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.960 4.770 23.360 5.070 ;
    END
  END INN
  PIN CLK
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.130 0.400 18.430 ;
        RECT 22.960 18.130 23.360 18.430 ;
    END
  END CLK
  PIN OUTP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.960 6.770 23.360 7.070 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.770 0.400 7.070 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 2.745 1.250 2.915 3.280 ;
      RECT 4.035 1.250 4.205 3.280 ;
      RECT 19.155 1.250 19.325 3.280 ;
      RECT 20.445 1.250 20.615 3.280 ;
      RECT 9.305 1.330 9.475 3.700 ;
      RECT 11.595 1.330 11.765 3.700 ;
      RECT 13.885 1.330 14.055 3.700 ;
      RECT 3.310 3.595 4.635 3.925 ;
      RECT 18.725 3.595 20.050 3.925 ;
      RECT 5.525 1.330 5.695 4.095 ;
      RECT 7.815 1.330 7.985 4.095 ;
      RECT 5.525 4.095 7.985 4.425 ;
      RECT 8.875 4.095 10.700 4.425 ;
      RECT 12.660 4.095 14.485 4.425 ;
      RECT 15.375 1.330 15.545 4.095 ;
      RECT 17.665 1.330 17.835 4.095 ;
      RECT 15.375 4.095 17.835 4.425 ;
      RECT 11.015 4.835 11.345 5.005 ;
      RECT 11.595 4.835 12.345 5.005 ;
      RECT 11.595 5.005 11.765 5.335 ;
      RECT 11.015 5.335 11.765 5.505 ;
      RECT 12.015 5.335 12.345 5.505 ;
      RECT 11.015 5.835 11.345 6.005 ;
      RECT 11.595 5.835 12.345 6.005 ;
      RECT 11.595 6.005 11.765 6.335 ;
      RECT 11.015 6.335 11.765 6.505 ;
      RECT 12.015 6.335 12.345 6.505 ;
      RECT 11.015 6.835 11.345 7.005 ;
      RECT 11.595 6.835 12.345 7.005 ;
      RECT 11.595 7.005 11.765 7.335 ;
      RECT 11.015 7.335 11.765 7.505 ;
      RECT 12.015 7.335 12.345 7.505 ;
      RECT 8.875 8.115 10.700 8.445 ;
      RECT 12.660 8.115 14.485 8.445 ;
      RECT 5.525 8.115 7.985 8.445 ;
      RECT 5.525 8.445 5.695 11.210 ;
      RECT 7.815 8.445 7.985 11.210 ;
      RECT 9.305 8.840 9.475 11.210 ;
      RECT 11.595 8.840 11.765 11.210 ;
      RECT 13.885 8.840 14.055 11.210 ;
      RECT 15.375 8.115 17.835 8.445 ;
      RECT 15.375 8.445 15.545 11.210 ;
      RECT 17.665 8.445 17.835 11.210 ;
      RECT 11.515 11.985 11.845 12.155 ;
      RECT 11.515 14.275 11.845 14.445 ;
      RECT 10.810 13.050 11.140 14.875 ;
      RECT 12.220 13.050 12.550 14.875 ;
      RECT 10.125 20.475 11.450 20.805 ;
      RECT 11.910 20.475 13.235 20.805 ;
      RECT 5.315 21.475 6.390 21.805 ;
      RECT 7.595 21.475 8.670 21.805 ;
      RECT 14.690 21.475 15.765 21.805 ;
      RECT 16.970 21.475 18.045 21.805 ;
      RECT 5.000 22.130 5.170 23.140 ;
      RECT 5.790 22.130 5.960 23.140 ;
      RECT 7.280 22.130 7.450 23.140 ;
      RECT 8.070 22.130 8.240 23.140 ;
      RECT 15.120 22.130 15.290 23.140 ;
      RECT 15.910 22.130 16.080 23.140 ;
      RECT 17.400 22.130 17.570 23.140 ;
      RECT 18.190 22.130 18.360 23.140 ;
      RECT 9.560 21.120 9.730 23.150 ;
      RECT 10.850 21.120 11.020 23.150 ;
      RECT 12.340 21.120 12.510 23.150 ;
      RECT 13.630 21.120 13.800 23.150 ;
      RECT 1.690 16.610 21.670 17.020 ;
      RECT 1.690 17.020 2.100 23.865 ;
      RECT 21.260 17.020 21.670 23.865 ;
      RECT 1.690 23.865 21.670 24.275 ;
      RECT 0.600 0.125 22.760 0.535 ;
      RECT 0.600 0.535 1.010 15.520 ;
      RECT 22.350 0.535 22.760 15.520 ;
      RECT 0.600 15.520 22.760 15.930 ;
      RECT 0.600 15.930 1.010 24.955 ;
      RECT 22.350 15.930 22.760 24.955 ;
      RECT 0.600 24.955 22.760 25.365 ;
    LAYER met1 ;
      RECT 5.480 0.535 5.740 3.740 ;
      RECT 7.770 0.535 8.030 3.740 ;
      RECT 15.330 0.535 15.590 3.740 ;
      RECT 17.620 0.535 17.880 3.740 ;
      RECT 8.830 4.050 9.090 4.790 ;
      RECT 8.800 4.790 9.120 5.050 ;
      RECT 14.270 4.050 14.530 4.790 ;
      RECT 14.240 4.790 14.560 5.050 ;
      RECT 11.050 4.760 11.310 5.080 ;
      RECT 12.050 4.760 12.310 5.080 ;
      RECT 11.050 5.260 11.310 5.580 ;
      RECT 12.050 5.260 12.310 5.580 ;
      RECT 9.260 1.290 9.520 5.790 ;
      RECT 9.230 5.790 9.550 6.050 ;
      RECT 13.840 1.290 14.100 5.790 ;
      RECT 13.810 5.790 14.130 6.050 ;
      RECT 11.050 5.760 11.310 6.080 ;
      RECT 12.050 5.760 12.310 6.080 ;
      RECT 11.050 6.260 11.310 6.580 ;
      RECT 12.050 6.260 12.310 6.580 ;
      RECT 11.050 6.760 11.310 7.080 ;
      RECT 12.050 6.760 12.310 7.080 ;
      RECT 11.050 7.260 11.310 7.580 ;
      RECT 12.050 7.260 12.310 7.580 ;
      RECT 2.700 1.220 2.960 8.155 ;
      RECT 3.990 1.220 4.250 8.155 ;
      RECT 4.420 3.550 4.680 8.155 ;
      RECT 18.680 3.550 18.940 8.155 ;
      RECT 19.110 1.220 19.370 8.155 ;
      RECT 20.400 1.220 20.660 8.155 ;
      RECT 8.800 5.290 9.120 5.550 ;
      RECT 8.830 5.550 9.090 8.490 ;
      RECT 14.240 5.290 14.560 5.550 ;
      RECT 14.270 5.550 14.530 8.490 ;
      RECT 9.230 6.290 9.550 6.550 ;
      RECT 9.260 6.550 9.520 11.250 ;
      RECT 13.810 6.290 14.130 6.550 ;
      RECT 13.840 6.550 14.100 11.250 ;
      RECT 11.550 1.290 11.810 11.940 ;
      RECT 11.515 11.940 11.845 12.200 ;
      RECT 10.765 14.660 11.185 14.920 ;
      RECT 12.175 14.660 12.595 14.920 ;
      RECT 2.700 17.620 2.960 19.015 ;
      RECT 20.400 17.620 20.660 19.015 ;
      RECT 4.420 17.620 4.680 19.515 ;
      RECT 18.680 17.620 18.940 19.515 ;
      RECT 3.990 17.620 4.250 20.015 ;
      RECT 19.110 17.620 19.370 20.015 ;
      RECT 11.235 19.045 11.495 20.850 ;
      RECT 11.865 19.045 12.125 20.850 ;
      RECT 6.175 18.045 6.435 21.850 ;
      RECT 8.455 18.045 8.715 21.850 ;
      RECT 14.645 18.045 14.905 21.850 ;
      RECT 16.925 18.045 17.185 21.850 ;
      RECT 5.745 19.545 6.005 23.140 ;
      RECT 8.025 18.545 8.285 23.140 ;
      RECT 15.075 18.545 15.335 23.140 ;
      RECT 17.355 19.545 17.615 23.140 ;
      RECT 10.805 18.545 11.065 23.180 ;
      RECT 12.295 18.545 12.555 23.180 ;
      RECT 1.690 17.020 2.100 23.865 ;
      RECT 4.955 22.130 5.215 23.865 ;
      RECT 7.235 22.130 7.495 23.865 ;
      RECT 9.515 21.090 9.775 23.865 ;
      RECT 13.585 21.090 13.845 23.865 ;
      RECT 15.865 22.130 16.125 23.865 ;
      RECT 18.145 22.130 18.405 23.865 ;
      RECT 21.260 17.020 21.670 23.865 ;
      RECT 1.690 23.865 21.670 24.275 ;
      RECT 0.600 0.535 1.010 15.520 ;
      RECT 5.480 8.800 5.740 15.520 ;
      RECT 7.770 8.800 8.030 15.520 ;
      RECT 11.515 14.230 11.845 15.520 ;
      RECT 15.330 8.800 15.590 15.520 ;
      RECT 17.620 8.800 17.880 15.520 ;
      RECT 22.350 0.535 22.760 15.520 ;
      RECT 0.600 15.520 22.760 15.930 ;
      RECT 0.600 15.930 1.010 24.955 ;
      RECT 22.350 15.930 22.760 24.955 ;
      RECT 0.600 24.955 22.760 25.365 ;
    LAYER met2 ;
      RECT 11.980 4.770 22.960 5.070 ;
      RECT 8.760 5.270 11.380 5.570 ;
      RECT 0.400 4.770 11.830 5.070 ;
      RECT 11.530 5.070 11.830 5.270 ;
      RECT 11.530 5.270 14.600 5.570 ;
      RECT 11.980 5.770 19.440 6.070 ;
      RECT 9.190 6.270 11.380 6.570 ;
      RECT 3.920 5.770 11.830 6.070 ;
      RECT 11.530 6.070 11.830 6.270 ;
      RECT 11.530 6.270 14.170 6.570 ;
      RECT 11.980 6.770 22.960 7.070 ;
      RECT 4.350 7.270 11.380 7.570 ;
      RECT 0.400 6.770 11.830 7.070 ;
      RECT 11.530 7.070 11.830 7.270 ;
      RECT 11.530 7.270 19.010 7.570 ;
      RECT 2.700 7.760 2.960 17.940 ;
      RECT 3.990 7.760 4.250 17.940 ;
      RECT 4.420 7.760 4.680 17.940 ;
      RECT 18.680 7.760 18.940 17.940 ;
      RECT 19.110 7.760 19.370 17.940 ;
      RECT 20.400 7.760 20.660 17.940 ;
      RECT 10.845 14.630 11.105 18.130 ;
      RECT 12.255 14.630 12.515 18.130 ;
      RECT 0.400 18.130 22.960 18.430 ;
      RECT 2.630 18.630 11.135 18.930 ;
      RECT 12.225 18.630 20.730 18.930 ;
      RECT 4.350 19.130 11.565 19.430 ;
      RECT 11.795 19.130 19.010 19.430 ;
      RECT 3.920 19.630 6.075 19.930 ;
      RECT 17.285 19.630 19.440 19.930 ;
  END
END strongarm
END LIBRARY
