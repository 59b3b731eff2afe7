VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO simple_mirror
  CLASS BLOCK ;
  FOREIGN simple_mirror ;
  ORIGIN 0.000 0.000 ;
  SIZE 86.915 BY 8.865 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.345 1.200 6.645 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.845 0.400 7.145 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 86.790 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 86.915 8.865 ;
    LAYER met1 ;
      RECT 0.000 0.000 86.915 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 86.790 0.125 86.915 0.535 ;
      RECT 0.000 0.535 86.915 8.865 ;
    LAYER met2 ;
      RECT 0.000 0.000 86.915 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 86.890 0.025 86.915 0.635 ;
      RECT 0.000 0.635 86.915 6.345 ;
      RECT 0.000 6.345 0.800 6.645 ;
      RECT 1.200 6.345 86.915 6.645 ;
      RECT 0.000 6.645 86.915 6.845 ;
      RECT 0.400 6.845 86.915 7.145 ;
      RECT 0.000 7.145 86.915 8.865 ;
  END
END simple_mirror
END LIBRARY
