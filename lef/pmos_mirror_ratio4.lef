VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pmos_mirror_ratio4
  CLASS BLOCK ;
  FOREIGN pmos_mirror_ratio4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.875 BY 8.145 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.535 1.200 4.835 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.035 0.400 5.335 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 11.660 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 12.750 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 12.875 8.145 ;
    LAYER met1 ;
      RECT 0.000 0.000 12.875 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 12.750 0.125 12.875 0.535 ;
      RECT 0.000 0.535 12.875 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 11.660 1.215 12.875 1.625 ;
      RECT 0.000 1.625 12.875 8.145 ;
    LAYER met2 ;
      RECT 0.000 0.000 12.875 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 12.850 0.025 12.875 0.635 ;
      RECT 0.000 0.635 12.875 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 11.760 1.115 12.875 1.725 ;
      RECT 0.000 1.725 12.875 4.535 ;
      RECT 0.000 4.535 0.800 4.835 ;
      RECT 1.200 4.535 12.875 4.835 ;
      RECT 0.000 4.835 12.875 5.035 ;
      RECT 0.400 5.035 12.875 5.335 ;
      RECT 0.000 5.335 12.875 8.145 ;
  END
END pmos_mirror_ratio4
END LIBRARY
