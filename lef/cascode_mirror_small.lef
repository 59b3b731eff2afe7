VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_small
  CLASS BLOCK ;
  FOREIGN cascode_mirror_small ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.095 BY 9.115 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.845 0.400 4.145 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.345 1.200 5.645 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INPUT ;
    USE ANALOG ;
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
      RECT 0.000 0.000 27.095 9.115 ;
    LAYER met1 ;
      RECT 0.000 0.000 27.095 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 26.970 0.125 27.095 0.535 ;
      RECT 0.000 0.535 27.095 9.115 ;
    LAYER met2 ;
      RECT 0.000 0.000 27.095 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 27.070 0.025 27.095 0.635 ;
      RECT 0.000 0.635 27.095 3.845 ;
      RECT 0.400 3.845 27.095 4.145 ;
      RECT 0.000 4.145 27.095 5.345 ;
      RECT 0.000 5.345 0.800 5.645 ;
      RECT 1.200 5.345 27.095 5.645 ;
      RECT 0.000 5.645 27.095 5.845 ;
      RECT 0.400 5.845 27.095 6.145 ;
      RECT 0.000 6.145 27.095 9.115 ;
  END
END cascode_mirror_small
END LIBRARY
