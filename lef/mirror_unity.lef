VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_unity
  CLASS BLOCK ;
  FOREIGN mirror_unity ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.975 BY 5.785 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.265 1.200 3.565 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.850 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 7.225 1.510 ;
      RECT 2.885 1.885 3.055 2.215 ;
      RECT 3.320 1.885 3.490 2.215 ;
      RECT 3.750 1.885 3.920 2.215 ;
      RECT 4.180 1.885 4.350 2.215 ;
      RECT 4.610 1.885 4.780 2.215 ;
      RECT 5.040 1.885 5.210 2.215 ;
      RECT 5.470 1.885 5.640 2.215 ;
      RECT 5.900 1.885 6.070 2.215 ;
      RECT 6.330 1.885 6.500 2.215 ;
      RECT 6.760 1.885 6.930 2.215 ;
      RECT 7.195 1.885 7.365 2.215 ;
      RECT 3.455 2.590 7.795 2.920 ;
      RECT 1.400 0.125 8.850 0.535 ;
      RECT 1.400 0.535 1.810 5.250 ;
      RECT 8.440 0.535 8.850 5.250 ;
      RECT 1.400 5.250 8.850 5.660 ;
    LAYER met1 ;
      RECT 4.565 1.885 4.825 3.650 ;
      RECT 5.425 1.885 5.685 3.650 ;
      RECT 7.580 2.545 7.840 3.650 ;
      RECT 3.705 1.885 3.965 4.150 ;
      RECT 6.285 1.885 6.545 4.150 ;
      RECT 2.410 1.135 2.670 4.650 ;
      RECT 2.840 1.885 3.100 4.650 ;
      RECT 3.275 1.885 3.535 4.650 ;
      RECT 4.135 1.885 4.395 4.650 ;
      RECT 4.995 1.885 5.255 4.650 ;
      RECT 5.855 1.885 6.115 4.650 ;
      RECT 6.715 1.885 6.975 4.650 ;
      RECT 7.150 1.885 7.410 4.650 ;
      RECT 1.400 0.535 1.810 5.250 ;
      RECT 8.440 0.535 8.850 5.250 ;
      RECT 1.400 5.250 8.850 5.660 ;
    LAYER met2 ;
      RECT 1.200 3.265 7.910 3.565 ;
      RECT 0.400 3.765 6.615 4.065 ;
      RECT 1.435 4.265 7.480 4.565 ;
  END
END mirror_unity
END LIBRARY
