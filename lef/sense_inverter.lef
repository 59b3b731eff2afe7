VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO sense_inverter
  CLASS BLOCK ;
  FOREIGN sense_inverter ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.300 BY 8.715 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.125 9.120 8.535 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 9.120 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.110 4.530 5.410 4.930 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 3.730 4.190 4.130 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 9.300 8.715 ;
    LAYER met1 ;
      RECT 0.000 0.000 9.300 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 9.120 0.125 9.300 0.535 ;
      RECT 0.000 0.535 9.300 8.125 ;
      RECT 0.000 8.125 0.180 8.535 ;
      RECT 9.120 8.125 9.300 8.535 ;
      RECT 0.000 8.535 9.300 8.715 ;
    LAYER met2 ;
      RECT 0.000 0.000 9.300 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 9.220 0.025 9.300 0.635 ;
      RECT 0.000 0.635 9.300 3.730 ;
      RECT 0.000 3.730 3.890 4.130 ;
      RECT 4.190 3.730 9.300 4.130 ;
      RECT 0.000 4.130 9.300 4.530 ;
      RECT 0.000 4.530 5.110 4.930 ;
      RECT 5.410 4.530 9.300 4.930 ;
      RECT 0.000 4.930 9.300 8.025 ;
      RECT 0.000 8.025 0.080 8.635 ;
      RECT 9.220 8.025 9.300 8.635 ;
      RECT 0.000 8.635 9.300 8.715 ;
  END
END sense_inverter
END LIBRARY
