VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nor2_long
  CLASS BLOCK ;
  FOREIGN nor2_long ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.390 BY 10.785 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 10.195 16.210 10.605 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 16.210 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.610 4.805 10.910 5.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.180 4.805 5.480 5.205 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.610 5.605 5.910 6.005 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 16.390 10.785 ;
    LAYER met1 ;
      RECT 0.000 0.000 16.390 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 16.210 0.125 16.390 0.535 ;
      RECT 0.000 0.535 16.390 10.195 ;
      RECT 0.000 10.195 0.180 10.605 ;
      RECT 16.210 10.195 16.390 10.605 ;
      RECT 0.000 10.605 16.390 10.785 ;
    LAYER met2 ;
      RECT 0.000 0.000 16.390 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 16.310 0.025 16.390 0.635 ;
      RECT 0.000 0.635 16.390 4.805 ;
      RECT 0.000 4.805 5.180 5.205 ;
      RECT 5.480 4.805 10.610 5.205 ;
      RECT 10.910 4.805 16.390 5.205 ;
      RECT 0.000 5.205 16.390 5.605 ;
      RECT 0.000 5.605 5.610 6.005 ;
      RECT 5.910 5.605 16.390 6.005 ;
      RECT 0.000 6.005 16.390 10.095 ;
      RECT 0.000 10.095 0.080 10.705 ;
      RECT 16.310 10.095 16.390 10.705 ;
      RECT 0.000 10.705 16.390 10.785 ;
  END
END nor2_long
END LIBRARY
