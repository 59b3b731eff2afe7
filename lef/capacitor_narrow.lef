VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO capacitor_narrow
  CLASS BLOCK ;
  FOREIGN capacitor_narrow ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.380 BY 30.880 ;
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 1.240 30.480 1.740 30.880 ;
    END
  END TOP
  PIN BOTTOM
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 14.890 0.400 15.390 ;
    END
  END BOTTOM
  OBS
    LAYER met3 ;
      RECT 0.600 0.000 2.380 14.890 ;
      RECT 0.400 14.890 2.380 15.390 ;
      RECT 0.600 15.390 2.380 30.280 ;
    LAYER met4 ;
      RECT 0.815 0.215 2.165 30.065 ;
      RECT 1.240 30.065 1.740 30.480 ;
  END
END capacitor_narrow
END LIBRARY
