VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_switches_shared
  CLASS BLOCK ;
  FOREIGN pmos_switches_shared ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.875 BY 10.965 ;
  PIN G0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.355 1.200 5.655 ;
    END
  END G0
  PIN G1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.355 1.200 7.655 ;
    END
  END G1
  PIN G2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.855 0.400 6.155 ;
    END
  END G2
  PIN G3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.855 0.400 7.155 ;
    END
  END G3
  PIN D0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.355 1.200 4.655 ;
    END
  END D0
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 8.355 1.200 8.655 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.855 0.400 5.155 ;
    END
  END D2
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.855 0.400 8.155 ;
    END
  END D3
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.355 1.200 6.655 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 13.660 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 14.750 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 5.405 2.270 6.735 2.600 ;
      RECT 8.415 2.270 9.745 2.600 ;
      RECT 5.835 2.975 6.005 3.305 ;
      RECT 6.270 2.975 6.440 3.305 ;
      RECT 6.705 2.975 6.875 3.305 ;
      RECT 8.845 2.975 9.015 3.305 ;
      RECT 9.280 2.975 9.450 3.305 ;
      RECT 9.715 2.975 9.885 3.305 ;
      RECT 3.685 2.975 3.855 3.680 ;
      RECT 4.125 2.975 4.295 3.680 ;
      RECT 3.685 3.680 4.295 4.010 ;
      RECT 5.975 3.680 7.305 4.010 ;
      RECT 8.985 3.680 10.315 4.010 ;
      RECT 11.855 2.975 12.025 3.680 ;
      RECT 12.295 2.975 12.465 3.680 ;
      RECT 11.855 3.680 12.465 4.010 ;
      RECT 2.490 1.215 13.660 1.625 ;
      RECT 2.490 1.625 2.900 9.340 ;
      RECT 13.250 1.625 13.660 9.340 ;
      RECT 2.490 9.340 13.660 9.750 ;
      RECT 1.400 0.125 14.750 0.535 ;
      RECT 1.400 0.535 1.810 10.430 ;
      RECT 14.340 0.535 14.750 10.430 ;
      RECT 1.400 10.430 14.750 10.840 ;
    LAYER met1 ;
      RECT 3.640 1.625 3.900 3.305 ;
      RECT 4.080 1.625 4.340 3.305 ;
      RECT 11.810 1.625 12.070 3.305 ;
      RECT 12.250 1.625 12.510 3.305 ;
      RECT 5.790 2.975 6.050 4.740 ;
      RECT 8.800 2.975 9.060 5.240 ;
      RECT 7.090 3.635 7.350 5.740 ;
      RECT 10.100 3.635 10.360 6.240 ;
      RECT 6.225 2.975 6.485 6.740 ;
      RECT 9.235 2.975 9.495 6.740 ;
      RECT 8.370 2.225 8.630 7.240 ;
      RECT 5.360 2.225 5.620 7.740 ;
      RECT 9.670 2.975 9.930 8.240 ;
      RECT 6.660 2.975 6.920 8.740 ;
      RECT 2.490 1.625 2.900 9.340 ;
      RECT 13.250 1.625 13.660 9.340 ;
      RECT 2.490 9.340 13.660 9.750 ;
      RECT 1.400 0.535 1.810 10.430 ;
      RECT 14.340 0.535 14.750 10.430 ;
      RECT 1.400 10.430 14.750 10.840 ;
    LAYER met2 ;
      RECT 1.200 4.355 6.120 4.655 ;
      RECT 0.400 4.855 9.130 5.155 ;
      RECT 1.200 5.355 7.420 5.655 ;
      RECT 0.400 5.855 10.430 6.155 ;
      RECT 1.200 6.355 9.565 6.655 ;
      RECT 0.400 6.855 8.700 7.155 ;
      RECT 1.200 7.355 5.690 7.655 ;
      RECT 0.400 7.855 10.000 8.155 ;
      RECT 1.200 8.355 6.990 8.655 ;
  END
END pmos_switches_shared
END LIBRARY
