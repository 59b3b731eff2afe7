VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_centroid_pair
  CLASS BLOCK ;
  FOREIGN pmos_centroid_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.585 BY 11.370 ;
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.935 0.400 5.235 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END DN
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.435 1.200 4.735 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.435 1.200 6.735 ;
    END
  END GN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 12.370 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 13.460 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 5.405 2.270 6.735 2.600 ;
      RECT 5.835 3.015 6.005 3.345 ;
      RECT 6.270 3.015 6.440 3.345 ;
      RECT 6.705 3.015 6.875 3.345 ;
      RECT 3.685 3.015 3.855 3.760 ;
      RECT 4.125 3.015 4.295 3.760 ;
      RECT 3.685 3.760 4.295 4.090 ;
      RECT 5.975 3.760 7.305 4.090 ;
      RECT 8.845 3.015 9.015 3.760 ;
      RECT 9.285 3.015 9.455 3.760 ;
      RECT 8.845 3.760 9.455 4.090 ;
      RECT 7.125 7.280 8.025 7.610 ;
      RECT 5.405 7.280 6.015 7.610 ;
      RECT 5.405 7.610 5.575 8.355 ;
      RECT 5.845 7.610 6.015 8.355 ;
      RECT 7.555 8.025 7.725 8.355 ;
      RECT 7.990 8.025 8.160 8.355 ;
      RECT 8.425 8.025 8.595 8.355 ;
      RECT 10.565 7.280 11.175 7.610 ;
      RECT 10.565 7.610 10.735 8.355 ;
      RECT 11.005 7.610 11.175 8.355 ;
      RECT 8.125 8.770 9.025 9.100 ;
      RECT 2.490 1.215 12.370 1.625 ;
      RECT 2.490 1.625 2.900 9.745 ;
      RECT 11.960 1.625 12.370 9.745 ;
      RECT 2.490 9.745 12.370 10.155 ;
      RECT 1.400 0.125 13.460 0.535 ;
      RECT 1.400 0.535 1.810 10.835 ;
      RECT 13.050 0.535 13.460 10.835 ;
      RECT 1.400 10.835 13.460 11.245 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 3.345 ;
      RECT 4.080 1.625 4.340 3.345 ;
      RECT 8.800 1.625 9.060 3.345 ;
      RECT 9.240 1.625 9.500 3.345 ;
      RECT 7.090 3.715 7.350 4.820 ;
      RECT 5.790 3.015 6.050 5.320 ;
      RECT 6.225 3.015 6.485 5.820 ;
      RECT 6.660 3.015 6.920 6.320 ;
      RECT 5.360 2.225 5.620 6.820 ;
      RECT 7.080 6.350 7.340 7.655 ;
      RECT 7.510 5.850 7.770 8.355 ;
      RECT 7.945 5.350 8.205 8.355 ;
      RECT 8.380 4.850 8.640 8.355 ;
      RECT 8.810 4.350 9.070 9.145 ;
      RECT 2.490 1.625 2.900 9.745 ;
      RECT 5.360 8.025 5.620 9.745 ;
      RECT 5.800 8.025 6.060 9.745 ;
      RECT 10.520 8.025 10.780 9.745 ;
      RECT 10.960 8.025 11.220 9.745 ;
      RECT 11.960 1.625 12.370 9.745 ;
      RECT 2.490 9.745 12.370 10.155 ;
      RECT 1.400 0.535 1.810 10.835 ;
      RECT 13.050 0.535 13.460 10.835 ;
      RECT 1.400 10.835 13.460 11.245 ;
    LAYER met2 ;
      RECT 1.200 4.435 9.140 4.735 ;
      RECT 0.400 4.935 9.140 5.235 ;
      RECT 1.200 5.435 9.140 5.735 ;
      RECT 0.400 5.935 9.140 6.235 ;
      RECT 1.200 6.435 9.140 6.735 ;
  END
END pmos_centroid_pair
END LIBRARY
