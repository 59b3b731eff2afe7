VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nand2_minimum
  CLASS BLOCK ;
  FOREIGN nand2_minimum ;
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
        RECT 4.760 4.305 5.060 4.705 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.030 4.305 3.330 4.705 ;
    END
  END B
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 5.105 3.760 5.505 ;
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
      RECT 0.180 0.535 0.590 4.155 ;
      RECT 7.930 0.535 8.340 4.155 ;
      RECT 0.180 4.155 8.340 4.565 ;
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
      RECT 0.180 5.245 8.340 5.655 ;
      RECT 0.180 5.655 0.590 9.775 ;
      RECT 7.930 5.655 8.340 9.775 ;
      RECT 0.180 9.775 8.340 10.185 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 2.215 ;
      RECT 1.770 0.535 2.030 2.215 ;
      RECT 3.915 1.885 4.175 2.215 ;
      RECT 4.350 0.535 4.610 2.215 ;
      RECT 6.490 0.535 6.750 2.215 ;
      RECT 6.930 0.535 7.190 2.215 ;
      RECT 3.050 1.135 3.310 3.555 ;
      RECT 3.480 1.885 3.740 3.555 ;
      RECT 4.780 2.545 5.040 3.555 ;
      RECT 0.180 0.535 0.590 4.155 ;
      RECT 7.930 0.535 8.340 4.155 ;
      RECT 0.180 4.155 8.340 4.565 ;
      RECT 4.780 6.255 5.040 7.765 ;
      RECT 3.480 6.755 3.740 8.425 ;
      RECT 4.350 6.755 4.610 8.425 ;
      RECT 3.050 6.255 3.310 9.175 ;
      RECT 1.330 8.095 1.590 9.775 ;
      RECT 1.770 8.095 2.030 9.775 ;
      RECT 3.915 8.095 4.175 9.775 ;
      RECT 6.490 8.095 6.750 9.775 ;
      RECT 6.930 8.095 7.190 9.775 ;
      RECT 0.180 5.245 8.340 5.655 ;
      RECT 0.180 5.655 0.590 9.775 ;
      RECT 7.930 5.655 8.340 9.775 ;
    LAYER met2 ;
      RECT 3.050 3.235 3.310 4.305 ;
      RECT 4.780 3.235 5.040 4.305 ;
      RECT 3.480 3.235 3.740 5.105 ;
      RECT 3.050 4.705 3.310 6.575 ;
      RECT 4.780 4.705 5.040 6.575 ;
      RECT 3.480 5.505 3.740 6.785 ;
      RECT 3.450 6.785 4.640 7.045 ;
      RECT 3.480 7.045 3.740 7.075 ;
  END
END nand2_minimum
END LIBRARY
