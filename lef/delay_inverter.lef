VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO delay_inverter
  CLASS BLOCK ;
  FOREIGN delay_inverter ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.680 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 19.500 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 19.500 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 12.050 4.530 12.350 4.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 7.330 3.730 7.630 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 19.680 8.715 ;
    LAYER met1 ;
      RECT 0.000 0.000 19.680 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 19.500 0.125 19.680 0.535 ;
      RECT 0.000 0.535 19.680 8.125 ;
      RECT 0.000 8.125 0.180 8.535 ;
      RECT 19.500 8.125 19.680 8.535 ;
      RECT 0.000 8.535 19.680 8.715 ;
    LAYER met2 ;
      RECT 0.000 0.000 19.680 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 19.600 0.025 19.680 0.635 ;
      RECT 0.000 0.635 19.680 3.730 ;
      RECT 0.000 3.730 7.330 4.130 ;
      RECT 7.630 3.730 19.680 4.130 ;
      RECT 0.000 4.130 19.680 4.530 ;
      RECT 0.000 4.530 12.050 4.930 ;
      RECT 12.350 4.530 19.680 4.930 ;
      RECT 0.000 4.930 19.680 8.025 ;
      RECT 0.000 8.025 0.080 8.635 ;
      RECT 19.600 8.025 19.680 8.635 ;
      RECT 0.000 8.635 19.680 8.715 ;
  END
END delay_inverter
END LIBRARY
