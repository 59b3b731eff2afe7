VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO capacitor_narrow
  CLASS BLOCK ;
  FOREIGN capacitor_narrow ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.380 BY 30.880 ;
  PIN TOP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 1.240 30.480 1.740 30.880 ;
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
      RECT 0.000 0.000 2.380 14.890 ;
      RECT 0.400 14.890 2.380 15.390 ;
      RECT 0.000 15.390 2.380 30.880 ;
    LAYER met4 ;
      RECT 0.000 0.000 2.380 14.790 ;
      RECT 0.500 14.790 2.380 15.490 ;
      RECT 0.000 15.490 2.380 30.480 ;
      RECT 0.000 30.480 1.240 30.880 ;
      RECT 1.740 30.480 2.380 30.880 ;
  END
END capacitor_narrow
END LIBRARY
