VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row_long
  CLASS BLOCK ;
  FOREIGN pmos_row_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 31.625 BY 7.390 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.280 0.400 4.580 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.780 1.200 4.080 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.780 1.200 5.080 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 30.410 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 31.500 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 9.705 2.400 9.875 2.730 ;
      RECT 13.990 2.400 14.160 2.730 ;
      RECT 18.270 2.400 18.440 2.730 ;
      RECT 22.555 2.400 22.725 2.730 ;
      RECT 3.685 2.400 3.855 3.105 ;
      RECT 7.975 2.400 8.145 3.105 ;
      RECT 3.685 3.105 8.145 3.435 ;
      RECT 11.770 3.105 23.155 3.435 ;
      RECT 24.755 2.400 24.925 3.105 ;
      RECT 29.045 2.400 29.215 3.105 ;
      RECT 24.755 3.105 29.215 3.435 ;
      RECT 2.490 1.215 30.410 1.625 ;
      RECT 2.490 1.625 2.900 5.765 ;
      RECT 30.000 1.625 30.410 5.765 ;
      RECT 2.490 5.765 30.410 6.175 ;
      RECT 1.400 0.125 31.500 0.535 ;
      RECT 1.400 0.535 1.810 6.855 ;
      RECT 31.090 0.535 31.500 6.855 ;
      RECT 1.400 6.855 31.500 7.265 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 2.730 ;
      RECT 7.930 1.625 8.190 2.730 ;
      RECT 24.710 1.625 24.970 2.730 ;
      RECT 29.000 1.625 29.260 2.730 ;
      RECT 22.940 3.060 23.200 4.165 ;
      RECT 13.945 2.400 14.205 4.665 ;
      RECT 22.510 2.400 22.770 4.665 ;
      RECT 9.660 2.400 9.920 5.165 ;
      RECT 18.225 2.400 18.485 5.165 ;
      RECT 2.490 1.625 2.900 5.765 ;
      RECT 30.000 1.625 30.410 5.765 ;
      RECT 2.490 5.765 30.410 6.175 ;
      RECT 1.400 0.535 1.810 6.855 ;
      RECT 31.090 0.535 31.500 6.855 ;
      RECT 1.400 6.855 31.500 7.265 ;
    LAYER met2 ;
      RECT 1.200 3.780 23.270 4.080 ;
      RECT 0.400 4.280 22.840 4.580 ;
      RECT 1.200 4.780 18.555 5.080 ;
  END
END pmos_row_long
END LIBRARY
