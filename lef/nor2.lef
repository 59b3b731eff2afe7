VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nor2
  CLASS BLOCK ;
  FOREIGN nor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.160 BY 10.945 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 10.355 9.980 10.765 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 9.980 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.890 4.805 6.190 5.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 4.805 3.760 5.205 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 5.605 4.190 6.005 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 10.160 10.945 ;
    LAYER met1 ;
      RECT 0.000 0.000 10.160 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 9.980 0.125 10.160 0.535 ;
      RECT 0.000 0.535 10.160 10.355 ;
      RECT 0.000 10.355 0.180 10.765 ;
      RECT 9.980 10.355 10.160 10.765 ;
      RECT 0.000 10.765 10.160 10.945 ;
    LAYER met2 ;
      RECT 0.000 0.000 10.160 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 10.080 0.025 10.160 0.635 ;
      RECT 0.000 0.635 10.160 4.805 ;
      RECT 0.000 4.805 3.460 5.205 ;
      RECT 3.760 4.805 5.890 5.205 ;
      RECT 6.190 4.805 10.160 5.205 ;
      RECT 0.000 5.205 10.160 5.605 ;
      RECT 0.000 5.605 3.890 6.005 ;
      RECT 4.190 5.605 10.160 6.005 ;
      RECT 0.000 6.005 10.160 10.255 ;
      RECT 0.000 10.255 0.080 10.865 ;
      RECT 10.080 10.255 10.160 10.865 ;
      RECT 0.000 10.865 10.160 10.945 ;
  END
END nor2
END LIBRARY
