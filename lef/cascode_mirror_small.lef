VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_small
  CLASS BLOCK ;
  FOREIGN cascode_mirror_small ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.095 BY 9.115 ;
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.845 0.400 4.145 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.345 1.200 5.645 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.845 0.400 6.145 ;
    END
  END VCASC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 26.970 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.455 1.180 20.240 1.510 ;
      RECT 2.885 1.925 3.055 2.255 ;
      RECT 5.170 1.925 5.340 2.255 ;
      RECT 7.450 1.925 7.620 2.255 ;
      RECT 9.730 1.925 9.900 2.255 ;
      RECT 12.010 1.925 12.180 2.255 ;
      RECT 14.290 1.925 14.460 2.255 ;
      RECT 16.570 1.925 16.740 2.255 ;
      RECT 18.850 1.925 19.020 2.255 ;
      RECT 21.135 1.925 21.305 2.255 ;
      RECT 6.230 2.670 21.735 3.000 ;
      RECT 13.520 6.690 15.375 7.020 ;
      RECT 17.390 6.690 19.245 7.020 ;
      RECT 21.260 6.690 23.115 7.020 ;
      RECT 10.625 6.690 11.585 7.020 ;
      RECT 10.625 7.020 10.795 7.765 ;
      RECT 11.415 7.020 11.585 7.765 ;
      RECT 13.205 7.435 13.375 7.765 ;
      RECT 13.990 7.435 14.160 7.765 ;
      RECT 14.775 7.435 14.945 7.765 ;
      RECT 17.075 7.435 17.245 7.765 ;
      RECT 17.860 7.435 18.030 7.765 ;
      RECT 18.645 7.435 18.815 7.765 ;
      RECT 20.945 7.435 21.115 7.765 ;
      RECT 21.730 7.435 21.900 7.765 ;
      RECT 22.515 7.435 22.685 7.765 ;
      RECT 24.815 6.690 25.775 7.020 ;
      RECT 24.815 7.020 24.985 7.765 ;
      RECT 25.605 7.020 25.775 7.765 ;
      RECT 1.400 0.125 26.970 0.535 ;
      RECT 1.400 0.535 1.810 8.580 ;
      RECT 26.560 0.535 26.970 8.580 ;
      RECT 1.400 8.580 26.970 8.990 ;
    LAYER met1 ;
      RECT 2.410 1.135 2.670 3.730 ;
      RECT 2.840 1.925 3.100 3.730 ;
      RECT 5.125 1.925 5.385 3.730 ;
      RECT 9.685 1.925 9.945 3.730 ;
      RECT 14.245 1.925 14.505 3.730 ;
      RECT 18.805 1.925 19.065 3.730 ;
      RECT 21.090 1.925 21.350 3.730 ;
      RECT 21.520 2.625 21.780 4.230 ;
      RECT 11.965 1.925 12.225 4.730 ;
      RECT 7.405 1.925 7.665 5.230 ;
      RECT 16.525 1.925 16.785 5.230 ;
      RECT 15.160 5.760 15.420 7.065 ;
      RECT 19.030 5.760 19.290 7.065 ;
      RECT 22.900 5.760 23.160 7.065 ;
      RECT 10.580 3.260 10.840 7.765 ;
      RECT 11.370 3.260 11.630 7.765 ;
      RECT 13.160 4.760 13.420 7.765 ;
      RECT 13.945 5.260 14.205 7.765 ;
      RECT 14.730 4.760 14.990 7.765 ;
      RECT 17.030 4.260 17.290 7.765 ;
      RECT 17.815 3.760 18.075 7.765 ;
      RECT 18.600 4.260 18.860 7.765 ;
      RECT 20.900 4.760 21.160 7.765 ;
      RECT 21.685 5.260 21.945 7.765 ;
      RECT 22.470 4.760 22.730 7.765 ;
      RECT 24.770 3.260 25.030 7.765 ;
      RECT 25.560 3.260 25.820 7.765 ;
      RECT 1.400 0.535 1.810 8.580 ;
      RECT 26.560 0.535 26.970 8.580 ;
      RECT 1.400 8.580 26.970 8.990 ;
    LAYER met2 ;
      RECT 1.435 3.345 25.890 3.645 ;
      RECT 0.400 3.845 21.850 4.145 ;
      RECT 11.895 4.345 18.930 4.645 ;
      RECT 7.335 4.845 22.800 5.145 ;
      RECT 1.200 5.345 22.015 5.645 ;
      RECT 0.400 5.845 23.230 6.145 ;
  END
END cascode_mirror_small
END LIBRARY
