VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO capacitor_largest
  CLASS BLOCK ;
  FOREIGN capacitor_largest ;
  ORIGIN 0.000 0.000 ;
  SIZE 30.880 BY 30.880 ;
  PIN TOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 15.490 30.480 15.990 30.880 ;
    END
  END TOP
  PIN BOTTOM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 14.890 0.400 15.390 ;
    END
  END BOTTOM
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 30.880 14.890 ;
      RECT 0.400 14.890 30.880 15.390 ;
      RECT 0.000 15.390 30.880 30.880 ;
    LAYER met4 ;
      RECT 0.000 0.000 30.880 14.790 ;
      RECT 0.500 14.790 30.880 15.490 ;
      RECT 0.000 15.490 30.880 30.480 ;
      RECT 0.000 30.480 15.490 30.880 ;
      RECT 15.990 30.480 30.880 30.880 ;
  END
END capacitor_largest
END LIBRARY
