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
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 4.770 0.400 5.070 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 22.960 4.770 23.360 5.070 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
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
      RECT 0.000 0.000 23.360 0.025 ;
      RECT 0.000 0.025 0.500 0.635 ;
      RECT 22.860 0.025 23.360 0.635 ;
      RECT 0.000 0.635 23.360 4.770 ;
      RECT 0.400 4.770 22.960 5.070 ;
      RECT 0.000 5.070 23.360 6.770 ;
      RECT 0.400 6.770 22.960 7.070 ;
      RECT 0.000 7.070 23.360 16.510 ;
      RECT 0.000 16.510 1.590 17.120 ;
      RECT 2.560 16.510 3.100 17.120 ;
      RECT 3.850 16.510 4.820 17.120 ;
      RECT 10.705 16.510 11.245 17.120 ;
      RECT 12.115 16.510 12.655 17.120 ;
      RECT 18.540 16.510 19.510 17.120 ;
      RECT 20.260 16.510 20.800 17.120 ;
      RECT 21.770 16.510 23.360 17.120 ;
      RECT 0.000 17.120 23.360 18.130 ;
      RECT 0.400 18.130 22.960 18.430 ;
      RECT 0.000 18.430 23.360 25.490 ;
  END
END strongarm
END LIBRARY
