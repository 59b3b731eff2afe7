VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inverter_long
  CLASS BLOCK ;
  FOREIGN inverter_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.680 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 19.500 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 19.500 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.050 4.530 12.350 4.930 ;
    END
  END A
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.330 3.730 7.630 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 7.395 1.310 7.565 1.640 ;
      RECT 11.685 1.310 11.855 1.640 ;
      RECT 1.375 1.310 1.545 2.015 ;
      RECT 5.665 1.310 5.835 2.015 ;
      RECT 1.375 2.015 5.835 2.345 ;
      RECT 9.460 2.015 12.285 2.345 ;
      RECT 13.845 1.310 14.015 2.015 ;
      RECT 18.135 1.310 18.305 2.015 ;
      RECT 13.845 2.015 18.305 2.345 ;
      RECT 0.180 0.125 19.500 0.535 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 19.090 0.535 19.500 3.580 ;
      RECT 0.180 3.580 19.500 3.990 ;
      RECT 9.460 6.315 12.285 6.645 ;
      RECT 1.375 6.315 5.835 6.645 ;
      RECT 1.375 6.645 1.545 7.350 ;
      RECT 5.665 6.645 5.835 7.350 ;
      RECT 7.395 7.020 7.565 7.350 ;
      RECT 11.685 7.020 11.855 7.350 ;
      RECT 13.845 6.315 18.305 6.645 ;
      RECT 13.845 6.645 14.015 7.350 ;
      RECT 18.135 6.645 18.305 7.350 ;
      RECT 0.180 4.670 19.500 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 19.090 5.080 19.500 8.125 ;
      RECT 0.180 8.125 19.500 8.535 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 1.640 ;
      RECT 5.620 0.535 5.880 1.640 ;
      RECT 11.640 0.535 11.900 1.640 ;
      RECT 13.800 0.535 14.060 1.640 ;
      RECT 18.090 0.535 18.350 1.640 ;
      RECT 7.350 1.310 7.610 2.980 ;
      RECT 12.070 1.970 12.330 2.980 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 19.090 0.535 19.500 3.580 ;
      RECT 0.180 3.580 19.500 3.990 ;
      RECT 12.070 5.680 12.330 6.690 ;
      RECT 7.350 5.680 7.610 7.350 ;
      RECT 1.330 7.020 1.590 8.125 ;
      RECT 5.620 7.020 5.880 8.125 ;
      RECT 11.640 7.020 11.900 8.125 ;
      RECT 13.800 7.020 14.060 8.125 ;
      RECT 18.090 7.020 18.350 8.125 ;
      RECT 0.180 4.670 19.500 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 19.090 5.080 19.500 8.125 ;
    LAYER met2 ;
      RECT 7.350 2.660 7.610 3.730 ;
      RECT 12.070 2.660 12.330 4.530 ;
      RECT 7.350 4.130 7.610 6.000 ;
      RECT 12.070 4.930 12.330 6.000 ;
  END
END inverter_long
END LIBRARY
