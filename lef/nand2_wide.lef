VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nand2_wide
  CLASS BLOCK ;
  FOREIGN nand2_wide ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.160 BY 14.525 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 13.935 9.980 14.345 ;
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
        RECT 5.890 5.885 6.190 6.285 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 5.885 3.760 6.285 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 6.685 4.190 7.085 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 10.160 14.525 ;
    LAYER met1 ;
      RECT 0.000 0.000 10.160 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 9.980 0.125 10.160 0.535 ;
      RECT 0.000 0.535 10.160 13.935 ;
      RECT 0.000 13.935 0.180 14.345 ;
      RECT 9.980 13.935 10.160 14.345 ;
      RECT 0.000 14.345 10.160 14.525 ;
    LAYER met2 ;
      RECT 0.000 0.000 10.160 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 10.080 0.025 10.160 0.635 ;
      RECT 0.000 0.635 10.160 5.885 ;
      RECT 0.000 5.885 3.460 6.285 ;
      RECT 3.760 5.885 5.890 6.285 ;
      RECT 6.190 5.885 10.160 6.285 ;
      RECT 0.000 6.285 10.160 6.685 ;
      RECT 0.000 6.685 3.890 7.085 ;
      RECT 4.190 6.685 10.160 7.085 ;
      RECT 0.000 7.085 10.160 13.835 ;
      RECT 0.000 13.835 0.080 14.445 ;
      RECT 10.080 13.835 10.160 14.445 ;
      RECT 0.000 14.445 10.160 14.525 ;
  END
END nand2_wide
END LIBRARY
