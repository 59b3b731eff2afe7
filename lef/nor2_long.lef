VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nor2_long
  CLASS BLOCK ;
  FOREIGN nor2_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.390 BY 10.785 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 10.195 16.210 10.605 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 16.210 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.610 4.805 10.910 5.205 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.180 4.805 5.480 5.205 ;
    END
  END B
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.610 5.605 5.910 6.005 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 5.245 1.180 9.350 1.510 ;
      RECT 5.675 1.885 5.845 2.215 ;
      RECT 7.960 1.885 8.130 2.215 ;
      RECT 10.245 1.885 10.415 2.215 ;
      RECT 1.375 1.885 1.545 2.590 ;
      RECT 3.665 1.885 3.835 2.590 ;
      RECT 1.375 2.590 3.835 2.920 ;
      RECT 6.740 2.590 10.845 2.920 ;
      RECT 12.555 1.885 12.725 2.590 ;
      RECT 14.845 1.885 15.015 2.590 ;
      RECT 12.555 2.590 15.015 2.920 ;
      RECT 0.180 0.125 16.210 0.535 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 15.800 0.535 16.210 4.655 ;
      RECT 0.180 4.655 16.210 5.065 ;
      RECT 6.740 7.390 10.845 7.720 ;
      RECT 1.375 7.390 3.835 7.720 ;
      RECT 1.375 7.720 1.545 8.805 ;
      RECT 3.665 7.720 3.835 8.805 ;
      RECT 5.675 8.135 5.845 8.805 ;
      RECT 7.960 8.135 8.130 8.805 ;
      RECT 10.245 8.135 10.415 8.805 ;
      RECT 12.555 7.390 15.015 7.720 ;
      RECT 12.555 7.720 12.725 8.805 ;
      RECT 14.845 7.720 15.015 8.805 ;
      RECT 5.245 9.220 9.350 9.550 ;
      RECT 0.180 5.745 16.210 6.155 ;
      RECT 0.180 6.155 0.590 10.195 ;
      RECT 15.800 6.155 16.210 10.195 ;
      RECT 0.180 10.195 16.210 10.605 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 2.215 ;
      RECT 3.620 0.535 3.880 2.215 ;
      RECT 7.915 0.535 8.175 2.215 ;
      RECT 12.510 0.535 12.770 2.215 ;
      RECT 14.800 0.535 15.060 2.215 ;
      RECT 5.630 1.885 5.890 3.555 ;
      RECT 10.200 1.885 10.460 3.555 ;
      RECT 5.200 1.135 5.460 4.055 ;
      RECT 10.630 2.545 10.890 4.055 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 15.800 0.535 16.210 4.655 ;
      RECT 0.180 4.655 16.210 5.065 ;
      RECT 10.630 6.755 10.890 7.765 ;
      RECT 5.630 6.755 5.890 8.805 ;
      RECT 7.915 8.135 8.175 8.805 ;
      RECT 5.200 6.755 5.460 9.595 ;
      RECT 1.330 8.135 1.590 10.195 ;
      RECT 3.620 8.135 3.880 10.195 ;
      RECT 10.200 8.135 10.460 10.195 ;
      RECT 12.510 8.135 12.770 10.195 ;
      RECT 14.800 8.135 15.060 10.195 ;
      RECT 0.180 5.745 16.210 6.155 ;
      RECT 0.180 6.155 0.590 10.195 ;
      RECT 15.800 6.155 16.210 10.195 ;
    LAYER met2 ;
      RECT 5.200 3.735 5.460 4.805 ;
      RECT 10.630 3.735 10.890 4.805 ;
      RECT 5.630 3.235 5.890 3.265 ;
      RECT 5.600 3.265 10.490 3.525 ;
      RECT 5.630 3.525 5.890 5.605 ;
      RECT 5.200 5.205 5.460 7.075 ;
      RECT 5.630 6.005 5.890 7.075 ;
      RECT 10.630 5.205 10.890 7.075 ;
  END
END nor2_long
END LIBRARY
