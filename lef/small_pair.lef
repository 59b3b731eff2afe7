VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO small_pair
  CLASS BLOCK ;
  FOREIGN small_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.355 BY 7.365 ;
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.345 0.400 4.645 ;
    END
  END DP
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.345 0.400 5.645 ;
    END
  END DN
  PIN GP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.845 1.200 4.145 ;
    END
  END GP
  PIN GN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.845 1.200 6.145 ;
    END
  END GN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.845 1.200 5.145 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 12.230 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 8.900 1.510 ;
      RECT 4.170 1.835 4.340 2.845 ;
      RECT 5.450 1.835 5.620 2.845 ;
      RECT 6.730 1.835 6.900 2.845 ;
      RECT 8.010 1.835 8.180 2.845 ;
      RECT 9.290 1.835 9.460 2.845 ;
      RECT 9.850 1.180 10.745 1.510 ;
      RECT 10.575 1.510 10.745 2.845 ;
      RECT 2.885 1.835 3.055 3.170 ;
      RECT 2.885 3.170 3.780 3.500 ;
      RECT 4.730 3.170 11.175 3.500 ;
      RECT 1.400 0.125 12.230 0.535 ;
      RECT 1.400 0.535 1.810 6.830 ;
      RECT 11.820 0.535 12.230 6.830 ;
      RECT 1.400 6.830 12.230 7.240 ;
    LAYER met1 ;
      RECT 2.840 0.535 3.100 2.845 ;
      RECT 10.530 0.535 10.790 2.845 ;
      RECT 10.960 3.125 11.220 4.230 ;
      RECT 5.405 1.835 5.665 4.730 ;
      RECT 4.125 1.835 4.385 5.230 ;
      RECT 6.685 1.835 6.945 5.230 ;
      RECT 9.245 1.835 9.505 5.230 ;
      RECT 7.965 1.835 8.225 5.730 ;
      RECT 2.410 1.135 2.670 6.230 ;
      RECT 1.400 0.535 1.810 6.830 ;
      RECT 11.820 0.535 12.230 6.830 ;
      RECT 1.400 6.830 12.230 7.240 ;
    LAYER met2 ;
      RECT 1.200 3.845 11.290 4.145 ;
      RECT 0.400 4.345 11.290 4.645 ;
      RECT 1.200 4.845 11.290 5.145 ;
      RECT 0.400 5.345 11.290 5.645 ;
      RECT 1.200 5.845 11.290 6.145 ;
  END
END small_pair
END LIBRARY
