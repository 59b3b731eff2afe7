VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_ratio5
  CLASS BLOCK ;
  FOREIGN mirror_ratio5 ;
  ORIGIN 0.000 0.000 ;
  SIZE 37.955 BY 7.865 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.345 1.200 5.645 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.845 0.400 6.145 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 37.830 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 37.955 7.865 ;
    LAYER met1 ;
      RECT 0.000 0.000 37.955 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 37.830 0.125 37.955 0.535 ;
      RECT 0.000 0.535 37.955 7.865 ;
    LAYER met2 ;
      RECT 0.000 0.000 37.955 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 37.930 0.025 37.955 0.635 ;
      RECT 0.000 0.635 37.955 5.345 ;
      RECT 0.000 5.345 0.800 5.645 ;
      RECT 1.200 5.345 37.955 5.645 ;
      RECT 0.000 5.645 37.955 5.845 ;
      RECT 0.400 5.845 37.955 6.145 ;
      RECT 0.000 6.145 37.955 7.865 ;
  END
END mirror_ratio5
END LIBRARY
