VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row_single
  CLASS BLOCK ;
  FOREIGN pmos_row_single ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.925 BY 10.270 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.160 0.400 7.460 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.660 1.200 6.960 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.660 1.200 7.960 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 14.710 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 15.800 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 7.985 2.480 8.155 5.530 ;
      RECT 8.775 2.480 8.945 5.530 ;
      RECT 3.685 2.480 3.855 5.985 ;
      RECT 4.470 2.480 4.640 5.985 ;
      RECT 5.250 2.480 5.420 5.985 ;
      RECT 6.035 2.480 6.205 5.985 ;
      RECT 3.685 5.985 6.205 6.315 ;
      RECT 8.300 5.985 9.375 6.315 ;
      RECT 10.995 2.480 11.165 5.985 ;
      RECT 11.780 2.480 11.950 5.985 ;
      RECT 12.560 2.480 12.730 5.985 ;
      RECT 13.345 2.480 13.515 5.985 ;
      RECT 10.995 5.985 13.515 6.315 ;
      RECT 2.490 1.215 14.710 1.625 ;
      RECT 2.490 1.625 2.900 8.645 ;
      RECT 14.300 1.625 14.710 8.645 ;
      RECT 2.490 8.645 14.710 9.055 ;
      RECT 1.400 0.125 15.800 0.535 ;
      RECT 1.400 0.535 1.810 9.735 ;
      RECT 15.390 0.535 15.800 9.735 ;
      RECT 1.400 9.735 15.800 10.145 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 5.590 ;
      RECT 4.425 1.625 4.685 5.590 ;
      RECT 5.205 1.625 5.465 5.590 ;
      RECT 5.990 1.625 6.250 5.590 ;
      RECT 10.950 1.625 11.210 5.590 ;
      RECT 11.735 1.625 11.995 5.590 ;
      RECT 12.515 1.625 12.775 5.590 ;
      RECT 13.300 1.625 13.560 5.590 ;
      RECT 9.160 5.940 9.420 7.045 ;
      RECT 8.730 2.420 8.990 7.545 ;
      RECT 7.940 2.420 8.200 8.045 ;
      RECT 2.490 1.625 2.900 8.645 ;
      RECT 14.300 1.625 14.710 8.645 ;
      RECT 2.490 8.645 14.710 9.055 ;
      RECT 1.400 0.535 1.810 9.735 ;
      RECT 15.390 0.535 15.800 9.735 ;
      RECT 1.400 9.735 15.800 10.145 ;
    LAYER met2 ;
      RECT 1.200 6.660 9.490 6.960 ;
      RECT 0.400 7.160 9.060 7.460 ;
      RECT 1.200 7.660 8.270 7.960 ;
  END
END pmos_row_single
END LIBRARY
