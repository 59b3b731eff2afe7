VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO capacitor_minimum
  CLASS BLOCK ;
  FOREIGN capacitor_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.880 BY 1.880 ;
  PIN TOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 0.990 1.480 1.490 1.880 ;
    END
  END TOP
  PIN BOTTOM
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 0.000 0.390 0.400 0.890 ;
    END
  END BOTTOM
  OBS
    LAYER met3 ;
      RECT 0.000 0.000 1.880 0.390 ;
      RECT 0.400 0.390 1.880 0.890 ;
      RECT 0.000 0.890 1.880 1.880 ;
    LAYER met4 ;
      RECT 0.000 0.000 1.880 0.290 ;
      RECT 0.500 0.290 1.880 0.990 ;
      RECT 0.000 0.990 1.880 1.480 ;
      RECT 0.000 1.480 0.990 1.880 ;
      RECT 1.490 1.480 1.880 1.880 ;
  END
END capacitor_minimum
END LIBRARY
