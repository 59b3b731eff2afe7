VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO small_capacitor
  CLASS BLOCK ;
  FOREIGN small_capacitor ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.800 BY 7.800 ;
  PIN TOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 3.950 7.400 4.450 7.800 ;
    END
  END TOP
  PIN BOTTOM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.350 0.400 3.850 ;
    END
  END BOTTOM
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 7.800 3.350 ;
      RECT 0.400 3.350 7.800 3.850 ;
      RECT 0.000 3.850 7.800 7.800 ;
    LAYER met4 ;
      RECT 0.000 0.000 7.800 3.250 ;
      RECT 0.500 3.250 7.800 3.950 ;
      RECT 0.000 3.950 7.800 7.400 ;
      RECT 0.000 7.400 3.950 7.800 ;
      RECT 4.450 7.400 7.800 7.800 ;
  END
END small_capacitor
END LIBRARY
