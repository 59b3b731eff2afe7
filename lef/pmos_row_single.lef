VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_row_single
  CLASS BLOCK ;
  FOREIGN pmos_row_single ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.925 BY 10.270 ;
  PIN D
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.160 0.400 7.460 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.660 1.200 6.960 ;
    END
  END G
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.660 1.200 7.960 ;
    END
  END S
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 14.710 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 15.800 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 15.925 10.270 ;
    LAYER met1 ;
      RECT 0.000 0.000 15.925 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 15.800 0.125 15.925 0.535 ;
      RECT 0.000 0.535 15.925 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 14.710 1.215 15.925 1.625 ;
      RECT 0.000 1.625 15.925 10.270 ;
    LAYER met2 ;
      RECT 0.000 0.000 15.925 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 15.900 0.025 15.925 0.635 ;
      RECT 0.000 0.635 15.925 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 14.810 1.115 15.925 1.725 ;
      RECT 0.000 1.725 15.925 6.660 ;
      RECT 0.000 6.660 0.800 6.960 ;
      RECT 1.200 6.660 15.925 6.960 ;
      RECT 0.000 6.960 15.925 7.160 ;
      RECT 0.400 7.160 15.925 7.460 ;
      RECT 0.000 7.460 15.925 7.660 ;
      RECT 0.000 7.660 0.800 7.960 ;
      RECT 1.200 7.660 15.925 7.960 ;
      RECT 0.000 7.960 15.925 10.270 ;
  END
END pmos_row_single
END LIBRARY
