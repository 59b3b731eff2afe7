VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inverter_minimum
  CLASS BLOCK ;
  FOREIGN inverter_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.090 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 7.910 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 7.910 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.330 4.530 4.630 4.930 ;
    END
  END A
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 3.730 3.760 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 3.525 1.310 3.695 1.640 ;
      RECT 3.965 1.310 4.135 1.640 ;
      RECT 1.375 1.310 1.545 2.015 ;
      RECT 1.815 1.310 1.985 2.015 ;
      RECT 1.375 2.015 1.985 2.345 ;
      RECT 3.665 2.015 4.565 2.345 ;
      RECT 6.105 1.310 6.275 2.015 ;
      RECT 6.545 1.310 6.715 2.015 ;
      RECT 6.105 2.015 6.715 2.345 ;
      RECT 0.180 0.125 7.910 0.535 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 7.500 0.535 7.910 3.580 ;
      RECT 0.180 3.580 7.910 3.990 ;
      RECT 3.665 6.315 4.565 6.645 ;
      RECT 1.375 6.315 1.985 6.645 ;
      RECT 1.375 6.645 1.545 7.350 ;
      RECT 1.815 6.645 1.985 7.350 ;
      RECT 3.525 7.020 3.695 7.350 ;
      RECT 3.965 7.020 4.135 7.350 ;
      RECT 6.105 6.315 6.715 6.645 ;
      RECT 6.105 6.645 6.275 7.350 ;
      RECT 6.545 6.645 6.715 7.350 ;
      RECT 0.180 4.670 7.910 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 7.500 5.080 7.910 8.125 ;
      RECT 0.180 8.125 7.910 8.535 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 1.640 ;
      RECT 1.770 0.535 2.030 1.640 ;
      RECT 3.920 0.535 4.180 1.640 ;
      RECT 6.060 0.535 6.320 1.640 ;
      RECT 6.500 0.535 6.760 1.640 ;
      RECT 3.480 1.310 3.740 2.980 ;
      RECT 4.350 1.970 4.610 2.980 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 7.500 0.535 7.910 3.580 ;
      RECT 0.180 3.580 7.910 3.990 ;
      RECT 4.350 5.680 4.610 6.690 ;
      RECT 3.480 5.680 3.740 7.350 ;
      RECT 1.330 7.020 1.590 8.125 ;
      RECT 1.770 7.020 2.030 8.125 ;
      RECT 3.920 7.020 4.180 8.125 ;
      RECT 6.060 7.020 6.320 8.125 ;
      RECT 6.500 7.020 6.760 8.125 ;
      RECT 0.180 4.670 7.910 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 7.500 5.080 7.910 8.125 ;
    LAYER met2 ;
      RECT 3.480 2.660 3.740 3.730 ;
      RECT 4.350 2.660 4.610 4.530 ;
      RECT 3.480 4.130 3.740 6.000 ;
      RECT 4.350 4.930 4.610 6.000 ;
  END
END inverter_minimum
END LIBRARY
