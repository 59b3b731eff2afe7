VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nor2_minimum
  CLASS BLOCK ;
  FOREIGN nor2_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.520 BY 10.365 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 9.775 8.340 10.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 8.340 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.760 4.805 5.060 5.205 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.030 4.805 3.330 5.205 ;
    END
  END B
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 5.605 3.760 6.005 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 3.095 1.180 4.425 1.510 ;
      RECT 3.525 1.885 3.695 2.215 ;
      RECT 3.960 1.885 4.130 2.215 ;
      RECT 4.395 1.885 4.565 2.215 ;
      RECT 1.375 1.885 1.545 2.590 ;
      RECT 1.815 1.885 1.985 2.590 ;
      RECT 1.375 2.590 1.985 2.920 ;
      RECT 3.665 2.590 4.995 2.920 ;
      RECT 6.535 1.885 6.705 2.590 ;
      RECT 6.975 1.885 7.145 2.590 ;
      RECT 6.535 2.590 7.145 2.920 ;
      RECT 0.180 0.125 8.340 0.535 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 7.930 0.535 8.340 4.655 ;
      RECT 0.180 4.655 8.340 5.065 ;
      RECT 3.665 7.390 4.995 7.720 ;
      RECT 1.375 7.390 1.985 7.720 ;
      RECT 1.375 7.720 1.545 8.425 ;
      RECT 1.815 7.720 1.985 8.425 ;
      RECT 3.525 8.095 3.695 8.425 ;
      RECT 3.960 8.095 4.130 8.425 ;
      RECT 4.395 8.095 4.565 8.425 ;
      RECT 6.535 7.390 7.145 7.720 ;
      RECT 6.535 7.720 6.705 8.425 ;
      RECT 6.975 7.720 7.145 8.425 ;
      RECT 3.095 8.800 4.425 9.130 ;
      RECT 0.180 5.745 8.340 6.155 ;
      RECT 0.180 6.155 0.590 9.775 ;
      RECT 7.930 6.155 8.340 9.775 ;
      RECT 0.180 9.775 8.340 10.185 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 2.215 ;
      RECT 1.770 0.535 2.030 2.215 ;
      RECT 3.915 0.535 4.175 2.215 ;
      RECT 6.490 0.535 6.750 2.215 ;
      RECT 6.930 0.535 7.190 2.215 ;
      RECT 3.480 1.885 3.740 3.555 ;
      RECT 4.350 1.885 4.610 3.555 ;
      RECT 3.050 1.135 3.310 4.055 ;
      RECT 4.780 2.545 5.040 4.055 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 7.930 0.535 8.340 4.655 ;
      RECT 0.180 4.655 8.340 5.065 ;
      RECT 4.780 6.755 5.040 7.765 ;
      RECT 3.480 6.755 3.740 8.425 ;
      RECT 3.915 8.095 4.175 8.425 ;
      RECT 3.050 6.755 3.310 9.175 ;
      RECT 1.330 8.095 1.590 9.775 ;
      RECT 1.770 8.095 2.030 9.775 ;
      RECT 4.350 8.095 4.610 9.775 ;
      RECT 6.490 8.095 6.750 9.775 ;
      RECT 6.930 8.095 7.190 9.775 ;
      RECT 0.180 5.745 8.340 6.155 ;
      RECT 0.180 6.155 0.590 9.775 ;
      RECT 7.930 6.155 8.340 9.775 ;
    LAYER met2 ;
      RECT 3.050 3.735 3.310 4.805 ;
      RECT 4.780 3.735 5.040 4.805 ;
      RECT 3.480 3.235 3.740 3.265 ;
      RECT 3.450 3.265 4.640 3.525 ;
      RECT 3.480 3.525 3.740 5.605 ;
      RECT 3.050 5.205 3.310 7.075 ;
      RECT 3.480 6.005 3.740 7.075 ;
      RECT 4.780 5.205 5.040 7.075 ;
  END
END nor2_minimum
END LIBRARY
