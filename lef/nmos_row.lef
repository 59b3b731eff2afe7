VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nmos_row
  CLASS BLOCK ;
  FOREIGN nmos_row ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.065 BY 6.340 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.320 0.400 4.620 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.820 1.200 4.120 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.820 1.200 5.120 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.940 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 2.595 1.155 3.240 1.485 ;
      RECT 2.595 1.485 2.765 2.820 ;
      RECT 3.380 1.810 3.550 2.820 ;
      RECT 4.160 1.810 4.330 2.820 ;
      RECT 4.940 1.810 5.110 2.820 ;
      RECT 5.720 1.810 5.890 2.820 ;
      RECT 6.500 1.810 6.670 2.820 ;
      RECT 6.810 1.155 7.455 1.485 ;
      RECT 7.285 1.485 7.455 2.820 ;
      RECT 3.690 3.145 7.885 3.475 ;
      RECT 1.400 0.125 8.940 0.535 ;
      RECT 1.400 0.535 1.810 5.805 ;
      RECT 8.530 0.535 8.940 5.805 ;
      RECT 1.400 5.805 8.940 6.215 ;
    LAYER met1 ;
      RECT 2.550 0.535 2.810 2.820 ;
      RECT 7.240 0.535 7.500 2.820 ;
      RECT 7.670 3.100 7.930 4.205 ;
      RECT 4.115 1.810 4.375 4.705 ;
      RECT 5.675 1.810 5.935 4.705 ;
      RECT 3.335 1.810 3.595 5.205 ;
      RECT 4.895 1.810 5.155 5.205 ;
      RECT 6.455 1.810 6.715 5.205 ;
      RECT 1.400 0.535 1.810 5.805 ;
      RECT 8.530 0.535 8.940 5.805 ;
      RECT 1.400 5.805 8.940 6.215 ;
    LAYER met2 ;
      RECT 1.200 3.820 8.000 4.120 ;
      RECT 0.400 4.320 6.005 4.620 ;
      RECT 1.200 4.820 6.785 5.120 ;
  END
END nmos_row
END LIBRARY
