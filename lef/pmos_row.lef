VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row
  CLASS BLOCK ;
  FOREIGN pmos_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.285 BY 9.520 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.410 0.400 6.710 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.910 1.200 6.210 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.910 1.200 7.210 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 7.070 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.160 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 3.685 2.245 4.155 2.575 ;
      RECT 3.685 2.575 3.855 4.920 ;
      RECT 4.120 2.890 4.290 4.920 ;
      RECT 4.550 2.890 4.720 4.920 ;
      RECT 4.980 2.890 5.150 4.920 ;
      RECT 5.115 2.245 5.585 2.575 ;
      RECT 5.415 2.575 5.585 4.920 ;
      RECT 4.255 5.235 6.015 5.565 ;
      RECT 2.490 1.215 7.070 1.625 ;
      RECT 2.490 1.625 2.900 7.895 ;
      RECT 6.660 1.625 7.070 7.895 ;
      RECT 2.490 7.895 7.070 8.305 ;
      RECT 1.400 0.125 8.160 0.535 ;
      RECT 1.400 0.535 1.810 8.985 ;
      RECT 7.750 0.535 8.160 8.985 ;
      RECT 1.400 8.985 8.160 9.395 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 4.950 ;
      RECT 5.370 1.625 5.630 4.950 ;
      RECT 5.800 5.190 6.060 6.295 ;
      RECT 4.505 2.860 4.765 6.795 ;
      RECT 4.075 2.860 4.335 7.295 ;
      RECT 4.935 2.860 5.195 7.295 ;
      RECT 2.490 1.625 2.900 7.895 ;
      RECT 6.660 1.625 7.070 7.895 ;
      RECT 2.490 7.895 7.070 8.305 ;
      RECT 1.400 0.535 1.810 8.985 ;
      RECT 7.750 0.535 8.160 8.985 ;
      RECT 1.400 8.985 8.160 9.395 ;
    LAYER met2 ;
      RECT 1.200 5.910 6.130 6.210 ;
      RECT 0.400 6.410 4.835 6.710 ;
      RECT 1.200 6.910 5.265 7.210 ;
  END
END pmos_row
END LIBRARY
