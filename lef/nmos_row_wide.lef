VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row_wide
  CLASS BLOCK ;
  FOREIGN nmos_row_wide ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.545 BY 10.340 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.320 0.400 8.620 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.820 1.200 8.120 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 8.820 1.200 9.120 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 9.420 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.595 1.155 3.495 1.485 ;
      RECT 2.595 1.485 2.765 6.690 ;
      RECT 3.030 1.485 3.200 6.690 ;
      RECT 3.460 1.940 3.630 6.690 ;
      RECT 3.890 1.940 4.060 6.690 ;
      RECT 4.320 1.940 4.490 6.690 ;
      RECT 4.750 1.940 4.920 6.690 ;
      RECT 5.180 1.940 5.350 6.690 ;
      RECT 5.610 1.940 5.780 6.690 ;
      RECT 6.040 1.940 6.210 6.690 ;
      RECT 6.470 1.940 6.640 6.690 ;
      RECT 6.900 1.940 7.070 6.690 ;
      RECT 7.035 1.155 7.935 1.485 ;
      RECT 7.330 1.485 7.500 6.690 ;
      RECT 7.765 1.485 7.935 6.690 ;
      RECT 3.595 7.145 8.365 7.475 ;
      RECT 1.400 0.125 9.420 0.535 ;
      RECT 1.400 0.535 1.810 9.805 ;
      RECT 9.010 0.535 9.420 9.805 ;
      RECT 1.400 9.805 9.420 10.215 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 6.690 ;
      RECT 2.985 0.535 3.245 6.690 ;
      RECT 7.285 0.535 7.545 6.690 ;
      RECT 7.720 0.535 7.980 6.690 ;
      RECT 8.150 7.100 8.410 8.205 ;
      RECT 3.845 1.940 4.105 8.705 ;
      RECT 4.705 1.940 4.965 8.705 ;
      RECT 5.565 1.940 5.825 8.705 ;
      RECT 6.425 1.940 6.685 8.705 ;
      RECT 3.415 1.940 3.675 9.205 ;
      RECT 4.275 1.940 4.535 9.205 ;
      RECT 5.135 1.940 5.395 9.205 ;
      RECT 5.995 1.940 6.255 9.205 ;
      RECT 6.855 1.940 7.115 9.205 ;
      RECT 1.400 0.535 1.810 9.805 ;
      RECT 9.010 0.535 9.420 9.805 ;
      RECT 1.400 9.805 9.420 10.215 ;
    LAYER met2 ;
      RECT 1.200 7.820 8.480 8.120 ;
      RECT 0.400 8.320 6.755 8.620 ;
      RECT 1.200 8.820 7.185 9.120 ;
  END
END nmos_row_wide
END LIBRARY
