VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror
  CLASS BLOCK ;
  FOREIGN cascode_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 128.035 BY 12.115 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.345 0.400 6.645 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 7.845 1.200 8.145 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 8.345 0.400 8.645 ;
    END
  END VCASC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 127.910 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 128.035 12.115 ;
    LAYER met1 ;
      RECT 0.000 0.000 128.035 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 127.910 0.125 128.035 0.535 ;
      RECT 0.000 0.535 128.035 12.115 ;
    LAYER met2 ;
      RECT 0.000 0.000 128.035 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 128.010 0.025 128.035 0.635 ;
      RECT 0.000 0.635 128.035 6.345 ;
      RECT 0.400 6.345 128.035 6.645 ;
      RECT 0.000 6.645 128.035 7.845 ;
      RECT 0.000 7.845 0.800 8.145 ;
      RECT 1.200 7.845 128.035 8.145 ;
      RECT 0.000 8.145 128.035 8.345 ;
      RECT 0.400 8.345 128.035 8.645 ;
      RECT 0.000 8.645 128.035 12.115 ;
  END
END cascode_mirror
END LIBRARY
