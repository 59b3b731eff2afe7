VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_cascode_mirror
  CLASS BLOCK ;
  FOREIGN pmos_cascode_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.995 BY 12.295 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.435 0.400 5.735 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.935 1.200 7.235 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.435 0.400 7.735 ;
    END
  END VCASC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 29.780 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 30.870 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 3.545 2.270 13.830 2.600 ;
      RECT 3.975 2.925 4.145 3.935 ;
      RECT 5.260 2.925 5.430 3.935 ;
      RECT 6.540 2.925 6.710 3.935 ;
      RECT 7.820 2.925 7.990 3.935 ;
      RECT 9.100 2.925 9.270 3.935 ;
      RECT 10.380 2.925 10.550 3.935 ;
      RECT 11.660 2.925 11.830 3.935 ;
      RECT 12.940 2.925 13.110 3.935 ;
      RECT 14.225 2.925 14.395 3.935 ;
      RECT 5.820 4.260 14.825 4.590 ;
      RECT 16.330 8.280 18.185 8.610 ;
      RECT 20.200 8.280 22.055 8.610 ;
      RECT 24.070 8.280 25.925 8.610 ;
      RECT 13.435 8.280 14.395 8.610 ;
      RECT 13.435 8.610 13.605 9.945 ;
      RECT 14.225 8.610 14.395 9.945 ;
      RECT 16.015 8.935 16.185 9.945 ;
      RECT 16.800 8.935 16.970 9.945 ;
      RECT 17.585 8.935 17.755 9.945 ;
      RECT 19.885 8.935 20.055 9.945 ;
      RECT 20.670 8.935 20.840 9.945 ;
      RECT 21.455 8.935 21.625 9.945 ;
      RECT 23.755 8.935 23.925 9.945 ;
      RECT 24.540 8.935 24.710 9.945 ;
      RECT 25.325 8.935 25.495 9.945 ;
      RECT 27.625 8.280 28.585 8.610 ;
      RECT 27.625 8.610 27.795 9.945 ;
      RECT 28.415 8.610 28.585 9.945 ;
      RECT 2.490 1.215 29.780 1.625 ;
      RECT 2.490 1.625 2.900 10.670 ;
      RECT 29.370 1.625 29.780 10.670 ;
      RECT 2.490 10.670 29.780 11.080 ;
      RECT 1.400 0.125 30.870 0.535 ;
      RECT 1.400 0.535 1.810 11.760 ;
      RECT 30.460 0.535 30.870 11.760 ;
      RECT 1.400 11.760 30.870 12.170 ;
    LAYER met1 ;
      RECT 3.500 2.225 3.760 5.320 ;
      RECT 3.930 2.925 4.190 5.320 ;
      RECT 5.215 2.925 5.475 5.320 ;
      RECT 7.775 2.925 8.035 5.320 ;
      RECT 10.335 2.925 10.595 5.320 ;
      RECT 12.895 2.925 13.155 5.320 ;
      RECT 14.610 4.215 14.870 5.820 ;
      RECT 9.055 2.925 9.315 6.320 ;
      RECT 6.495 2.925 6.755 6.820 ;
      RECT 11.615 2.925 11.875 6.820 ;
      RECT 17.970 7.350 18.230 8.655 ;
      RECT 21.840 7.350 22.100 8.655 ;
      RECT 25.710 7.350 25.970 8.655 ;
      RECT 13.390 4.850 13.650 9.945 ;
      RECT 14.180 2.925 14.440 9.945 ;
      RECT 15.970 6.350 16.230 9.945 ;
      RECT 16.755 6.850 17.015 9.945 ;
      RECT 17.540 6.350 17.800 9.945 ;
      RECT 19.840 5.850 20.100 9.945 ;
      RECT 20.625 5.350 20.885 9.945 ;
      RECT 21.410 5.850 21.670 9.945 ;
      RECT 23.710 6.350 23.970 9.945 ;
      RECT 24.495 6.850 24.755 9.945 ;
      RECT 25.280 6.350 25.540 9.945 ;
      RECT 27.580 4.850 27.840 9.945 ;
      RECT 28.370 4.850 28.630 9.945 ;
      RECT 2.490 1.625 2.900 10.670 ;
      RECT 29.370 1.625 29.780 10.670 ;
      RECT 2.490 10.670 29.780 11.080 ;
      RECT 1.400 0.535 1.810 11.760 ;
      RECT 30.460 0.535 30.870 11.760 ;
      RECT 1.400 11.760 30.870 12.170 ;
    LAYER met2 ;
      RECT 2.525 4.935 28.700 5.235 ;
      RECT 0.400 5.435 20.955 5.735 ;
      RECT 8.985 5.935 21.740 6.235 ;
      RECT 6.425 6.435 25.610 6.735 ;
      RECT 1.200 6.935 24.825 7.235 ;
      RECT 0.400 7.435 26.040 7.735 ;
  END
END pmos_cascode_mirror
END LIBRARY
