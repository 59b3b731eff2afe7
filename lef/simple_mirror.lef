VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO simple_mirror
  CLASS BLOCK ;
  FOREIGN simple_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 86.915 BY 8.865 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.345 1.200 6.645 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.845 0.400 7.145 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 86.790 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 80.240 1.510 ;
      RECT 2.885 1.895 3.055 5.285 ;
      RECT 13.170 1.895 13.340 5.285 ;
      RECT 23.450 1.895 23.620 5.285 ;
      RECT 33.730 1.895 33.900 5.285 ;
      RECT 44.010 1.895 44.180 5.285 ;
      RECT 54.290 1.895 54.460 5.285 ;
      RECT 64.570 1.895 64.740 5.285 ;
      RECT 74.850 1.895 75.020 5.285 ;
      RECT 85.135 1.895 85.305 5.285 ;
      RECT 18.230 5.670 85.735 6.000 ;
      RECT 1.400 0.125 86.790 0.535 ;
      RECT 1.400 0.535 1.810 8.330 ;
      RECT 86.380 0.535 86.790 8.330 ;
      RECT 1.400 8.330 86.790 8.740 ;
    LAYER met1 ;
      RECT 43.965 1.895 44.225 6.730 ;
      RECT 85.520 5.625 85.780 6.730 ;
      RECT 23.405 1.895 23.665 7.230 ;
      RECT 64.525 1.895 64.785 7.230 ;
      RECT 2.410 1.135 2.670 7.730 ;
      RECT 2.840 1.895 3.100 7.730 ;
      RECT 13.125 1.895 13.385 7.730 ;
      RECT 33.685 1.895 33.945 7.730 ;
      RECT 54.245 1.895 54.505 7.730 ;
      RECT 74.805 1.895 75.065 7.730 ;
      RECT 85.090 1.895 85.350 7.730 ;
      RECT 1.400 0.535 1.810 8.330 ;
      RECT 86.380 0.535 86.790 8.330 ;
      RECT 1.400 8.330 86.790 8.740 ;
    LAYER met2 ;
      RECT 1.200 6.345 85.850 6.645 ;
      RECT 0.400 6.845 64.855 7.145 ;
      RECT 1.435 7.345 85.420 7.645 ;
  END
END simple_mirror
END LIBRARY
