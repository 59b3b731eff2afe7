VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mirror_unity
  CLASS BLOCK ;
  FOREIGN mirror_unity ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.975 BY 5.785 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 3.265 1.200 3.565 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.765 0.400 4.065 ;
    END
  END OUT
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 8.850 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 8.975 5.785 ;
    LAYER met1 ;
      RECT 0.000 0.000 8.975 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 8.850 0.125 8.975 0.535 ;
      RECT 0.000 0.535 8.975 5.785 ;
    LAYER met2 ;
      RECT 0.000 0.000 8.975 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 8.950 0.025 8.975 0.635 ;
      RECT 0.000 0.635 8.975 3.265 ;
      RECT 0.000 3.265 0.800 3.565 ;
      RECT 1.200 3.265 8.975 3.565 ;
      RECT 0.000 3.565 8.975 3.765 ;
      RECT 0.400 3.765 8.975 4.065 ;
      RECT 0.000 4.065 8.975 5.785 ;
  END
END mirror_unity
END LIBRARY
