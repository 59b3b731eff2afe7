VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_mirror_ratio4
  CLASS BLOCK ;
  FOREIGN pmos_mirror_ratio4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.875 BY 8.145 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.535 1.200 4.835 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.035 0.400 5.335 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 11.660 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 12.750 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 3.545 2.270 10.035 2.600 ;
      RECT 3.975 3.065 4.145 3.395 ;
      RECT 4.410 3.065 4.580 3.395 ;
      RECT 4.840 3.065 5.010 3.395 ;
      RECT 5.270 3.065 5.440 3.395 ;
      RECT 5.700 3.065 5.870 3.395 ;
      RECT 6.130 3.065 6.300 3.395 ;
      RECT 6.560 3.065 6.730 3.395 ;
      RECT 6.990 3.065 7.160 3.395 ;
      RECT 7.420 3.065 7.590 3.395 ;
      RECT 7.850 3.065 8.020 3.395 ;
      RECT 8.280 3.065 8.450 3.395 ;
      RECT 8.710 3.065 8.880 3.395 ;
      RECT 9.140 3.065 9.310 3.395 ;
      RECT 9.570 3.065 9.740 3.395 ;
      RECT 10.005 3.065 10.175 3.395 ;
      RECT 4.975 3.860 10.605 4.190 ;
      RECT 2.490 1.215 11.660 1.625 ;
      RECT 2.490 1.625 2.900 6.520 ;
      RECT 11.250 1.625 11.660 6.520 ;
      RECT 2.490 6.520 11.660 6.930 ;
      RECT 1.400 0.125 12.750 0.535 ;
      RECT 1.400 0.535 1.810 7.610 ;
      RECT 12.340 0.535 12.750 7.610 ;
      RECT 1.400 7.610 12.750 8.020 ;
    LAYER met1 ;
      RECT 6.945 3.065 7.205 4.920 ;
      RECT 10.390 3.815 10.650 4.920 ;
      RECT 5.225 3.065 5.485 5.420 ;
      RECT 6.085 3.065 6.345 5.420 ;
      RECT 7.805 3.065 8.065 5.420 ;
      RECT 8.665 3.065 8.925 5.420 ;
      RECT 3.500 2.225 3.760 5.920 ;
      RECT 3.930 3.065 4.190 5.920 ;
      RECT 4.365 3.065 4.625 5.920 ;
      RECT 4.795 3.065 5.055 5.920 ;
      RECT 5.655 3.065 5.915 5.920 ;
      RECT 6.515 3.065 6.775 5.920 ;
      RECT 7.375 3.065 7.635 5.920 ;
      RECT 8.235 3.065 8.495 5.920 ;
      RECT 9.095 3.065 9.355 5.920 ;
      RECT 9.525 3.065 9.785 5.920 ;
      RECT 9.960 3.065 10.220 5.920 ;
      RECT 2.490 1.625 2.900 6.520 ;
      RECT 11.250 1.625 11.660 6.520 ;
      RECT 2.490 6.520 11.660 6.930 ;
      RECT 1.400 0.535 1.810 7.610 ;
      RECT 12.340 0.535 12.750 7.610 ;
      RECT 1.400 7.610 12.750 8.020 ;
    LAYER met2 ;
      RECT 1.200 4.535 10.720 4.835 ;
      RECT 0.400 5.035 8.995 5.335 ;
      RECT 2.525 5.535 10.290 5.835 ;
  END
END pmos_mirror_ratio4
END LIBRARY
