VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_pair
  CLASS BLOCK ;
  FOREIGN pmos_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.225 BY 10.045 ;
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.935 0.400 7.235 ;
    END
  END DN
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.435 1.200 7.735 ;
    END
  END GN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.435 1.200 6.735 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 21.010 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 22.100 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 6.695 2.270 15.740 2.600 ;
      RECT 7.125 3.005 7.295 4.355 ;
      RECT 8.010 3.005 8.180 4.355 ;
      RECT 8.890 3.005 9.060 4.355 ;
      RECT 9.770 3.005 9.940 4.355 ;
      RECT 10.650 3.005 10.820 4.355 ;
      RECT 11.530 3.005 11.700 4.355 ;
      RECT 12.410 3.005 12.580 4.355 ;
      RECT 13.290 3.005 13.460 4.355 ;
      RECT 14.170 3.005 14.340 4.355 ;
      RECT 15.050 3.005 15.220 4.355 ;
      RECT 15.935 3.005 16.105 4.355 ;
      RECT 3.685 3.005 3.855 4.760 ;
      RECT 4.570 3.005 4.740 4.760 ;
      RECT 5.455 3.005 5.625 4.760 ;
      RECT 3.685 4.760 5.625 5.090 ;
      RECT 7.490 4.760 16.535 5.090 ;
      RECT 17.875 3.005 18.045 4.760 ;
      RECT 18.760 3.005 18.930 4.760 ;
      RECT 19.645 3.005 19.815 4.760 ;
      RECT 17.875 4.760 19.815 5.090 ;
      RECT 2.490 1.215 21.010 1.625 ;
      RECT 2.490 1.625 2.900 8.420 ;
      RECT 20.600 1.625 21.010 8.420 ;
      RECT 2.490 8.420 21.010 8.830 ;
      RECT 1.400 0.125 22.100 0.535 ;
      RECT 1.400 0.535 1.810 9.510 ;
      RECT 21.690 0.535 22.100 9.510 ;
      RECT 1.400 9.510 22.100 9.920 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 4.365 ;
      RECT 4.525 1.625 4.785 4.365 ;
      RECT 5.410 1.625 5.670 4.365 ;
      RECT 17.830 1.625 18.090 4.365 ;
      RECT 18.715 1.625 18.975 4.365 ;
      RECT 19.600 1.625 19.860 4.365 ;
      RECT 16.320 4.715 16.580 5.820 ;
      RECT 7.080 2.995 7.340 6.320 ;
      RECT 10.605 2.995 10.865 6.320 ;
      RECT 14.125 2.995 14.385 6.320 ;
      RECT 7.965 2.995 8.225 6.820 ;
      RECT 9.725 2.995 9.985 6.820 ;
      RECT 11.485 2.995 11.745 6.820 ;
      RECT 13.245 2.995 13.505 6.820 ;
      RECT 15.005 2.995 15.265 6.820 ;
      RECT 8.845 2.995 9.105 7.320 ;
      RECT 12.365 2.995 12.625 7.320 ;
      RECT 15.890 2.995 16.150 7.320 ;
      RECT 6.650 2.225 6.910 7.820 ;
      RECT 2.490 1.625 2.900 8.420 ;
      RECT 20.600 1.625 21.010 8.420 ;
      RECT 2.490 8.420 21.010 8.830 ;
      RECT 1.400 0.535 1.810 9.510 ;
      RECT 21.690 0.535 22.100 9.510 ;
      RECT 1.400 9.510 22.100 9.920 ;
    LAYER met2 ;
      RECT 1.200 5.435 16.650 5.735 ;
      RECT 0.400 5.935 16.650 6.235 ;
      RECT 1.200 6.435 16.650 6.735 ;
      RECT 0.400 6.935 16.650 7.235 ;
      RECT 1.200 7.435 16.650 7.735 ;
  END
END pmos_pair
END LIBRARY
