VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inverter_minimum
  CLASS BLOCK ;
  FOREIGN inverter_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.090 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 7.910 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 7.910 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.330 4.530 4.630 4.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 3.730 3.760 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 8.090 8.715 ;
    LAYER met1 ;
      RECT 0.000 0.000 8.090 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 7.910 0.125 8.090 0.535 ;
      RECT 0.000 0.535 8.090 8.125 ;
      RECT 0.000 8.125 0.180 8.535 ;
      RECT 7.910 8.125 8.090 8.535 ;
      RECT 0.000 8.535 8.090 8.715 ;
    LAYER met2 ;
      RECT 0.000 0.000 8.090 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 8.010 0.025 8.090 0.635 ;
      RECT 0.000 0.635 8.090 3.730 ;
      RECT 0.000 3.730 3.460 4.130 ;
      RECT 3.760 3.730 8.090 4.130 ;
      RECT 0.000 4.130 8.090 4.530 ;
      RECT 0.000 4.530 4.330 4.930 ;
      RECT 4.630 4.530 8.090 4.930 ;
      RECT 0.000 4.930 8.090 8.025 ;
      RECT 0.000 8.025 0.080 8.635 ;
      RECT 8.010 8.025 8.090 8.635 ;
      RECT 0.000 8.635 8.090 8.715 ;
  END
END inverter_minimum
END LIBRARY
