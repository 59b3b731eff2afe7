VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row_minimum
  CLASS BLOCK ;
  FOREIGN nmos_row_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.255 BY 5.210 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.190 0.400 3.490 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 2.690 1.200 2.990 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.690 1.200 3.990 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 9.130 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 4.745 1.310 4.915 1.640 ;
      RECT 5.185 1.310 5.355 1.640 ;
      RECT 2.595 1.310 2.765 2.015 ;
      RECT 3.035 1.310 3.205 2.015 ;
      RECT 2.595 2.015 3.205 2.345 ;
      RECT 4.885 2.015 5.785 2.345 ;
      RECT 7.325 1.310 7.495 2.015 ;
      RECT 7.765 1.310 7.935 2.015 ;
      RECT 7.325 2.015 7.935 2.345 ;
      RECT 1.400 0.125 9.130 0.535 ;
      RECT 1.400 0.535 1.810 4.675 ;
      RECT 8.720 0.535 9.130 4.675 ;
      RECT 1.400 4.675 9.130 5.085 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 1.640 ;
      RECT 2.990 0.535 3.250 1.640 ;
      RECT 7.280 0.535 7.540 1.640 ;
      RECT 7.720 0.535 7.980 1.640 ;
      RECT 5.570 1.970 5.830 3.075 ;
      RECT 5.140 1.310 5.400 3.575 ;
      RECT 4.700 1.310 4.960 4.075 ;
      RECT 1.400 0.535 1.810 4.675 ;
      RECT 8.720 0.535 9.130 4.675 ;
      RECT 1.400 4.675 9.130 5.085 ;
    LAYER met2 ;
      RECT 1.200 2.690 5.900 2.990 ;
      RECT 0.400 3.190 5.470 3.490 ;
      RECT 1.200 3.690 5.030 3.990 ;
  END
END nmos_row_minimum
END LIBRARY
