VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inverter
  CLASS BLOCK ;
  FOREIGN inverter ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.300 BY 9.295 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 8.705 9.120 9.115 ;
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
      RECT 0.000 0.000 9.300 9.295 ;
    LAYER met1 ;
      RECT 0.000 0.000 9.300 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 9.120 0.125 9.300 0.535 ;
      RECT 0.000 0.535 9.300 8.705 ;
      RECT 0.000 8.705 0.180 9.115 ;
      RECT 9.120 8.705 9.300 9.115 ;
      RECT 0.000 9.115 9.300 9.295 ;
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
      RECT 0.000 4.930 9.300 8.605 ;
      RECT 0.000 8.605 0.080 9.215 ;
      RECT 9.220 8.605 9.300 9.215 ;
      RECT 0.000 9.215 9.300 9.295 ;
  END
END inverter
END LIBRARY
