VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nor2
  CLASS BLOCK ;
  FOREIGN nor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.160 BY 10.945 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 10.355 9.980 10.765 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 9.980 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.890 4.805 6.190 5.205 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 4.805 3.760 5.205 ;
    END
  END B
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 5.605 4.190 6.005 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 3.525 1.180 5.380 1.510 ;
      RECT 3.955 1.885 4.125 2.215 ;
      RECT 4.740 1.885 4.910 2.215 ;
      RECT 5.525 1.885 5.695 2.215 ;
      RECT 1.375 1.885 1.545 2.590 ;
      RECT 2.165 1.885 2.335 2.590 ;
      RECT 1.375 2.590 2.335 2.920 ;
      RECT 4.270 2.590 6.125 2.920 ;
      RECT 7.825 1.885 7.995 2.590 ;
      RECT 8.615 1.885 8.785 2.590 ;
      RECT 7.825 2.590 8.785 2.920 ;
      RECT 0.180 0.125 9.980 0.535 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 9.570 0.535 9.980 4.655 ;
      RECT 0.180 4.655 9.980 5.065 ;
      RECT 4.270 7.390 6.125 7.720 ;
      RECT 1.375 7.390 2.335 7.720 ;
      RECT 1.375 7.720 1.545 9.055 ;
      RECT 2.165 7.720 2.335 9.055 ;
      RECT 3.955 8.045 4.125 9.055 ;
      RECT 4.740 8.045 4.910 9.055 ;
      RECT 5.525 8.045 5.695 9.055 ;
      RECT 7.825 7.390 8.785 7.720 ;
      RECT 7.825 7.720 7.995 9.055 ;
      RECT 8.615 7.720 8.785 9.055 ;
      RECT 3.525 9.380 5.380 9.710 ;
      RECT 0.180 5.745 9.980 6.155 ;
      RECT 0.180 6.155 0.590 10.355 ;
      RECT 9.570 6.155 9.980 10.355 ;
      RECT 0.180 10.355 9.980 10.765 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 2.215 ;
      RECT 2.120 0.535 2.380 2.215 ;
      RECT 4.695 0.535 4.955 2.215 ;
      RECT 7.780 0.535 8.040 2.215 ;
      RECT 8.570 0.535 8.830 2.215 ;
      RECT 3.910 1.885 4.170 3.555 ;
      RECT 5.480 1.885 5.740 3.555 ;
      RECT 3.480 1.135 3.740 4.055 ;
      RECT 5.910 2.545 6.170 4.055 ;
      RECT 0.180 0.535 0.590 4.655 ;
      RECT 9.570 0.535 9.980 4.655 ;
      RECT 0.180 4.655 9.980 5.065 ;
      RECT 5.910 6.755 6.170 7.765 ;
      RECT 3.910 6.755 4.170 9.055 ;
      RECT 4.695 8.045 4.955 9.055 ;
      RECT 3.480 6.755 3.740 9.755 ;
      RECT 1.330 8.045 1.590 10.355 ;
      RECT 2.120 8.045 2.380 10.355 ;
      RECT 5.480 8.045 5.740 10.355 ;
      RECT 7.780 8.045 8.040 10.355 ;
      RECT 8.570 8.045 8.830 10.355 ;
      RECT 0.180 5.745 9.980 6.155 ;
      RECT 0.180 6.155 0.590 10.355 ;
      RECT 9.570 6.155 9.980 10.355 ;
    LAYER met2 ;
      RECT 3.480 3.735 3.740 4.805 ;
      RECT 5.910 3.735 6.170 4.805 ;
      RECT 3.910 3.235 4.170 3.265 ;
      RECT 3.880 3.265 5.770 3.525 ;
      RECT 3.910 3.525 4.170 5.605 ;
      RECT 3.480 5.205 3.740 7.075 ;
      RECT 3.910 6.005 4.170 7.075 ;
      RECT 5.910 5.205 6.170 7.075 ;
  END
END nor2
END LIBRARY
