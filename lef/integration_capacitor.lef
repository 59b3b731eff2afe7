VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO integration_capacitor
  CLASS BLOCK ;
  FOREIGN integration_capacitor ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.225 BY 25.225 ;
  PIN TOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 12.660 24.825 13.160 25.225 ;
    END
  END TOP
  PIN BOTTOM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.060 0.400 12.560 ;
    END
  END BOTTOM
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 25.225 12.060 ;
      RECT 0.400 12.060 25.225 12.560 ;
      RECT 0.000 12.560 25.225 25.225 ;
    LAYER met4 ;
      RECT 0.000 0.000 25.225 11.960 ;
      RECT 0.500 11.960 25.225 12.660 ;
      RECT 0.000 12.660 25.225 24.825 ;
      RECT 0.000 24.825 12.660 25.225 ;
      RECT 13.160 24.825 25.225 25.225 ;
  END
END integration_capacitor
END LIBRARY
