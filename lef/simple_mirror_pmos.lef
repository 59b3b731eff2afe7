VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO simple_mirror_pmos
  CLASS BLOCK ;
  FOREIGN simple_mirror_pmos ;
  ORIGIN 0.000 0.000 ;
  SIZE 299.895 BY 9.045 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 298.680 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 299.770 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 3.545 2.270 289.130 2.600 ;
      RECT 3.975 3.005 4.145 4.355 ;
      RECT 20.260 3.005 20.430 4.355 ;
      RECT 36.540 3.005 36.710 4.355 ;
      RECT 52.820 3.005 52.990 4.355 ;
      RECT 69.100 3.005 69.270 4.355 ;
      RECT 85.380 3.005 85.550 4.355 ;
      RECT 101.660 3.005 101.830 4.355 ;
      RECT 117.940 3.005 118.110 4.355 ;
      RECT 134.220 3.005 134.390 4.355 ;
      RECT 150.500 3.005 150.670 4.355 ;
      RECT 166.780 3.005 166.950 4.355 ;
      RECT 183.060 3.005 183.230 4.355 ;
      RECT 199.340 3.005 199.510 4.355 ;
      RECT 215.620 3.005 215.790 4.355 ;
      RECT 231.900 3.005 232.070 4.355 ;
      RECT 248.180 3.005 248.350 4.355 ;
      RECT 264.460 3.005 264.630 4.355 ;
      RECT 280.740 3.005 280.910 4.355 ;
      RECT 297.025 3.005 297.195 4.355 ;
      RECT 28.320 4.760 297.625 5.090 ;
      RECT 2.490 1.215 298.680 1.625 ;
      RECT 2.490 1.625 2.900 7.420 ;
      RECT 298.270 1.625 298.680 7.420 ;
      RECT 2.490 7.420 298.680 7.830 ;
      RECT 1.400 0.125 299.770 0.535 ;
      RECT 1.400 0.535 1.810 8.510 ;
      RECT 299.360 0.535 299.770 8.510 ;
      RECT 1.400 8.510 299.770 8.920 ;
    LAYER met1 ;
      RECT 134.175 2.995 134.435 5.820 ;
      RECT 166.735 2.995 166.995 5.820 ;
      RECT 297.410 4.715 297.670 5.820 ;
      RECT 36.495 2.995 36.755 6.320 ;
      RECT 69.055 2.995 69.315 6.320 ;
      RECT 101.615 2.995 101.875 6.320 ;
      RECT 199.295 2.995 199.555 6.320 ;
      RECT 231.855 2.995 232.115 6.320 ;
      RECT 264.415 2.995 264.675 6.320 ;
      RECT 3.500 2.225 3.760 6.820 ;
      RECT 3.930 2.995 4.190 6.820 ;
      RECT 20.215 2.995 20.475 6.820 ;
      RECT 52.775 2.995 53.035 6.820 ;
      RECT 85.335 2.995 85.595 6.820 ;
      RECT 117.895 2.995 118.155 6.820 ;
      RECT 150.455 2.995 150.715 6.820 ;
      RECT 183.015 2.995 183.275 6.820 ;
      RECT 215.575 2.995 215.835 6.820 ;
      RECT 248.135 2.995 248.395 6.820 ;
      RECT 280.695 2.995 280.955 6.820 ;
      RECT 296.980 2.995 297.240 6.820 ;
      RECT 2.490 1.625 2.900 7.420 ;
      RECT 298.270 1.625 298.680 7.420 ;
      RECT 2.490 7.420 298.680 7.830 ;
      RECT 1.400 0.535 1.810 8.510 ;
      RECT 299.360 0.535 299.770 8.510 ;
      RECT 1.400 8.510 299.770 8.920 ;
    LAYER met2 ;
      RECT 1.200 5.435 297.740 5.735 ;
      RECT 0.400 5.935 264.745 6.235 ;
      RECT 2.525 6.435 297.310 6.735 ;
  END
END simple_mirror_pmos
END LIBRARY
