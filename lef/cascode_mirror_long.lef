VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_long
  CLASS BLOCK ;
  FOREIGN cascode_mirror_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 153.715 BY 14.115 ;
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
        RECT 1.400 0.125 153.590 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 153.715 14.115 ;
    LAYER met1 ;
      RECT 0.000 0.000 153.715 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 153.590 0.125 153.715 0.535 ;
      RECT 0.000 0.535 153.715 14.115 ;
    LAYER met2 ;
      RECT 0.000 0.000 153.715 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 153.690 0.025 153.715 0.635 ;
      RECT 0.000 0.635 153.715 6.345 ;
      RECT 0.400 6.345 153.715 6.645 ;
      RECT 0.000 6.645 153.715 7.845 ;
      RECT 0.000 7.845 0.800 8.145 ;
      RECT 1.200 7.845 153.715 8.145 ;
      RECT 0.000 8.145 153.715 8.345 ;
      RECT 0.400 8.345 153.715 8.645 ;
      RECT 0.000 8.645 153.715 14.115 ;
  END
END cascode_mirror_long
END LIBRARY
