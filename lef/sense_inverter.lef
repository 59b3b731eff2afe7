VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_inverter
  CLASS BLOCK ;
  FOREIGN sense_inverter ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.300 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 9.120 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 9.120 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.110 4.530 5.410 4.930 ;
    END
  END A
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 3.730 4.190 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 3.955 1.310 4.125 1.640 ;
      RECT 4.745 1.310 4.915 1.640 ;
      RECT 1.375 1.310 1.545 2.015 ;
      RECT 2.165 1.310 2.335 2.015 ;
      RECT 1.375 2.015 2.335 2.345 ;
      RECT 4.270 2.015 5.345 2.345 ;
      RECT 6.965 1.310 7.135 2.015 ;
      RECT 7.755 1.310 7.925 2.015 ;
      RECT 6.965 2.015 7.925 2.345 ;
      RECT 0.180 0.125 9.120 0.535 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 8.710 0.535 9.120 3.580 ;
      RECT 0.180 3.580 9.120 3.990 ;
      RECT 4.270 6.315 5.345 6.645 ;
      RECT 1.375 6.315 2.335 6.645 ;
      RECT 1.375 6.645 1.545 7.350 ;
      RECT 2.165 6.645 2.335 7.350 ;
      RECT 3.955 7.020 4.125 7.350 ;
      RECT 4.745 7.020 4.915 7.350 ;
      RECT 6.965 6.315 7.925 6.645 ;
      RECT 6.965 6.645 7.135 7.350 ;
      RECT 7.755 6.645 7.925 7.350 ;
      RECT 0.180 4.670 9.120 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 8.710 5.080 9.120 8.125 ;
      RECT 0.180 8.125 9.120 8.535 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 1.640 ;
      RECT 2.120 0.535 2.380 1.640 ;
      RECT 4.700 0.535 4.960 1.640 ;
      RECT 6.920 0.535 7.180 1.640 ;
      RECT 7.710 0.535 7.970 1.640 ;
      RECT 3.910 1.310 4.170 2.980 ;
      RECT 5.130 1.970 5.390 2.980 ;
      RECT 0.180 0.535 0.590 3.580 ;
      RECT 8.710 0.535 9.120 3.580 ;
      RECT 0.180 3.580 9.120 3.990 ;
      RECT 5.130 5.680 5.390 6.690 ;
      RECT 3.910 5.680 4.170 7.350 ;
      RECT 1.330 7.020 1.590 8.125 ;
      RECT 2.120 7.020 2.380 8.125 ;
      RECT 4.700 7.020 4.960 8.125 ;
      RECT 6.920 7.020 7.180 8.125 ;
      RECT 7.710 7.020 7.970 8.125 ;
      RECT 0.180 4.670 9.120 5.080 ;
      RECT 0.180 5.080 0.590 8.125 ;
      RECT 8.710 5.080 9.120 8.125 ;
    LAYER met2 ;
      RECT 3.910 2.660 4.170 3.730 ;
      RECT 5.130 2.660 5.390 4.530 ;
      RECT 3.910 4.130 4.170 6.000 ;
      RECT 5.130 4.930 5.390 6.000 ;
  END
END sense_inverter
END LIBRARY
