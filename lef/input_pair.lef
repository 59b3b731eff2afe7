VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO input_pair
  CLASS BLOCK ;
  FOREIGN input_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.785 BY 12.190 ;
  PIN DP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.345 0.400 5.645 ;
    END
  END DP
  PIN DN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.345 0.400 6.645 ;
    END
  END DN
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.845 1.200 5.145 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 6.845 1.200 7.145 ;
    END
  END GN
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.845 1.200 6.145 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 27.660 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 27.785 12.190 ;
    LAYER met1 ;
      RECT 0.000 0.000 27.785 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 27.660 0.125 27.785 0.535 ;
      RECT 0.000 0.535 27.785 12.190 ;
    LAYER met2 ;
      RECT 0.000 0.000 27.785 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 27.760 0.025 27.785 0.635 ;
      RECT 0.000 0.635 27.785 4.845 ;
      RECT 0.000 4.845 0.800 5.145 ;
      RECT 1.200 4.845 27.785 5.145 ;
      RECT 0.000 5.145 27.785 5.345 ;
      RECT 0.400 5.345 27.785 5.645 ;
      RECT 0.000 5.645 27.785 5.845 ;
      RECT 0.000 5.845 0.800 6.145 ;
      RECT 1.200 5.845 27.785 6.145 ;
      RECT 0.000 6.145 27.785 6.345 ;
      RECT 0.400 6.345 27.785 6.645 ;
      RECT 0.000 6.645 27.785 6.845 ;
      RECT 0.000 6.845 0.800 7.145 ;
      RECT 1.200 6.845 27.785 7.145 ;
      RECT 0.000 7.145 27.785 12.190 ;
  END
END input_pair
END LIBRARY
