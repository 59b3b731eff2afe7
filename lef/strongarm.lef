VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO strongarm
  CLASS BLOCK ;
  FOREIGN strongarm ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.360 BY 25.490 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.690 16.610 21.670 17.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.600 0.125 22.760 0.535 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.770 0.400 5.070 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.960 4.770 23.360 5.070 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 18.130 0.400 18.430 ;
        RECT 22.960 18.130 23.360 18.430 ;
    END
  END CLK
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.960 6.770 23.360 7.070 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 6.770 0.400 7.070 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 23.360 25.490 ;
    LAYER met1 ;
      RECT 0.000 0.000 23.360 0.125 ;
      RECT 0.000 0.125 0.600 0.535 ;
      RECT 22.760 0.125 23.360 0.535 ;
      RECT 0.000 0.535 23.360 16.610 ;
      RECT 0.000 16.610 1.690 17.020 ;
      RECT 21.670 16.610 23.360 17.020 ;
      RECT 0.000 17.020 23.360 25.490 ;
    LAYER met2 ;
      RECT 0.000 0.000 23.360 4.770 ;
      RECT 0.400 4.770 22.960 5.070 ;
      RECT 0.000 5.070 23.360 6.770 ;
      RECT 0.400 6.770 22.960 7.070 ;
      RECT 0.000 7.070 23.360 18.130 ;
      RECT 0.400 18.130 22.960 18.430 ;
      RECT 0.000 18.430 23.360 25.490 ;
  END
END strongarm
END LIBRARY
