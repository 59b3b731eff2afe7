VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO small_pair
  CLASS BLOCK ;
  FOREIGN small_pair ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.355 BY 7.365 ;
  PIN DP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.345 0.400 4.645 ;
    END
  END DP
  PIN DN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.345 0.400 5.645 ;
    END
  END DN
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.845 1.200 4.145 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.845 1.200 6.145 ;
    END
  END GN
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.845 1.200 5.145 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 12.230 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 12.355 7.365 ;
    LAYER met1 ;
      RECT 0.000 0.000 12.355 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 12.230 0.125 12.355 0.535 ;
      RECT 0.000 0.535 12.355 7.365 ;
    LAYER met2 ;
      RECT 0.000 0.000 12.355 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 12.330 0.025 12.355 0.635 ;
      RECT 0.000 0.635 12.355 3.845 ;
      RECT 0.000 3.845 0.800 4.145 ;
      RECT 1.200 3.845 12.355 4.145 ;
      RECT 0.000 4.145 12.355 4.345 ;
      RECT 0.400 4.345 12.355 4.645 ;
      RECT 0.000 4.645 12.355 4.845 ;
      RECT 0.000 4.845 0.800 5.145 ;
      RECT 1.200 4.845 12.355 5.145 ;
      RECT 0.000 5.145 12.355 5.345 ;
      RECT 0.400 5.345 12.355 5.645 ;
      RECT 0.000 5.645 12.355 5.845 ;
      RECT 0.000 5.845 0.800 6.145 ;
      RECT 1.200 5.845 12.355 6.145 ;
      RECT 0.000 6.145 12.355 7.365 ;
  END
END small_pair
END LIBRARY
