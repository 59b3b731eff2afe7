VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cascode_mirror_unity
  CLASS BLOCK ;
  FOREIGN cascode_mirror_unity ;
  ORIGIN 0.000 0.000 ;
  SIZE 55.245 BY 8.955 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.265 1.200 5.565 ;
    END
  END OUT
  PIN VCASC
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.765 0.400 6.065 ;
    END
  END VCASC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 55.120 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 55.245 8.955 ;
    LAYER met1 ;
      RECT 0.000 0.000 55.245 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 55.120 0.125 55.245 0.535 ;
      RECT 0.000 0.535 55.245 8.955 ;
    LAYER met2 ;
      RECT 0.000 0.000 55.245 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 55.220 0.025 55.245 0.635 ;
      RECT 0.000 0.635 55.245 3.765 ;
      RECT 0.400 3.765 55.245 4.065 ;
      RECT 0.000 4.065 55.245 5.265 ;
      RECT 0.000 5.265 0.800 5.565 ;
      RECT 1.200 5.265 55.245 5.565 ;
      RECT 0.000 5.565 55.245 5.765 ;
      RECT 0.400 5.765 55.245 6.065 ;
      RECT 0.000 6.065 55.245 8.955 ;
  END
END cascode_mirror_unity
END LIBRARY
