VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pair_odd
  CLASS BLOCK ;
  FOREIGN pair_odd ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.405 BY 6.785 ;
  PIN DP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END DP
  PIN DN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.765 0.400 5.065 ;
    END
  END DN
  PIN GP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.265 1.200 3.565 ;
    END
  END GP
  PIN GN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.265 1.200 5.565 ;
    END
  END GN
  PIN S
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 4.265 1.200 4.565 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 11.280 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 11.405 6.785 ;
    LAYER met1 ;
      RECT 0.000 0.000 11.405 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 11.280 0.125 11.405 0.535 ;
      RECT 0.000 0.535 11.405 6.785 ;
    LAYER met2 ;
      RECT 0.000 0.000 11.405 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 11.380 0.025 11.405 0.635 ;
      RECT 0.000 0.635 11.405 3.265 ;
      RECT 0.000 3.265 0.800 3.565 ;
      RECT 1.200 3.265 11.405 3.565 ;
      RECT 0.000 3.565 11.405 3.765 ;
      RECT 0.400 3.765 11.405 4.065 ;
      RECT 0.000 4.065 11.405 4.265 ;
      RECT 0.000 4.265 0.800 4.565 ;
      RECT 1.200 4.265 11.405 4.565 ;
      RECT 0.000 4.565 11.405 4.765 ;
      RECT 0.400 4.765 11.405 5.065 ;
      RECT 0.000 5.065 11.405 5.265 ;
      RECT 0.000 5.265 0.800 5.565 ;
      RECT 1.200 5.265 11.405 5.565 ;
      RECT 0.000 5.565 11.405 6.785 ;
  END
END pair_odd
END LIBRARY
