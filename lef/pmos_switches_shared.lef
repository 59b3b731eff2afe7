VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_switches_shared
  CLASS BLOCK ;
  FOREIGN pmos_switches_shared ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.875 BY 10.965 ;
  PIN G0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.355 1.200 5.655 ;
    END
  END G0
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.355 1.200 7.655 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.855 0.400 6.155 ;
    END
  END G2
  PIN G3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.855 0.400 7.155 ;
    END
  END G3
  PIN D0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.355 1.200 4.655 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 8.355 1.200 8.655 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.855 0.400 5.155 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 7.855 0.400 8.155 ;
    END
  END D3
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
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
      RECT 0.000 0.000 14.875 10.965 ;
    LAYER met1 ;
      RECT 0.000 0.000 14.875 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 14.750 0.125 14.875 0.535 ;
      RECT 0.000 0.535 14.875 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 13.660 1.215 14.875 1.625 ;
      RECT 0.000 1.625 14.875 10.965 ;
    LAYER met2 ;
      RECT 0.000 0.000 14.875 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 14.850 0.025 14.875 0.635 ;
      RECT 0.000 0.635 14.875 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 13.760 1.115 14.875 1.725 ;
      RECT 0.000 1.725 14.875 4.355 ;
      RECT 0.000 4.355 0.800 4.655 ;
      RECT 1.200 4.355 14.875 4.655 ;
      RECT 0.000 4.655 14.875 4.855 ;
      RECT 0.400 4.855 14.875 5.155 ;
      RECT 0.000 5.155 14.875 5.355 ;
      RECT 0.000 5.355 0.800 5.655 ;
      RECT 1.200 5.355 14.875 5.655 ;
      RECT 0.000 5.655 14.875 5.855 ;
      RECT 0.400 5.855 14.875 6.155 ;
      RECT 0.000 6.155 14.875 6.355 ;
      RECT 0.000 6.355 0.800 6.655 ;
      RECT 1.200 6.355 14.875 6.655 ;
      RECT 0.000 6.655 14.875 6.855 ;
      RECT 0.400 6.855 14.875 7.155 ;
      RECT 0.000 7.155 14.875 7.355 ;
      RECT 0.000 7.355 0.800 7.655 ;
      RECT 1.200 7.355 14.875 7.655 ;
      RECT 0.000 7.655 14.875 7.855 ;
      RECT 0.400 7.855 14.875 8.155 ;
      RECT 0.000 8.155 14.875 8.355 ;
      RECT 0.000 8.355 0.800 8.655 ;
      RECT 1.200 8.355 14.875 8.655 ;
      RECT 0.000 8.655 14.875 10.965 ;
  END
END pmos_switches_shared
END LIBRARY
