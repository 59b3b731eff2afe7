VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO nand2_minimum
  CLASS BLOCK ;
  FOREIGN nand2_minimum ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.520 BY 10.365 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.180 9.775 8.340 10.185 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.180 0.125 8.340 0.535 ;
    END
  END VSS
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.760 4.305 5.060 4.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.030 4.305 3.330 4.705 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 5.105 3.760 5.505 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 8.520 10.365 ;
    LAYER met1 ;
      RECT 0.000 0.000 8.520 0.125 ;
      RECT 0.000 0.125 0.180 0.535 ;
      RECT 8.340 0.125 8.520 0.535 ;
      RECT 0.000 0.535 8.520 9.775 ;
      RECT 0.000 9.775 0.180 10.185 ;
      RECT 8.340 9.775 8.520 10.185 ;
      RECT 0.000 10.185 8.520 10.365 ;
    LAYER met2 ;
      RECT 0.000 0.000 8.520 0.025 ;
      RECT 0.000 0.025 0.080 0.635 ;
      RECT 8.440 0.025 8.520 0.635 ;
      RECT 0.000 0.635 8.520 4.305 ;
      RECT 0.000 4.305 3.030 4.705 ;
      RECT 3.330 4.305 4.760 4.705 ;
      RECT 5.060 4.305 8.520 4.705 ;
      RECT 0.000 4.705 8.520 5.105 ;
      RECT 0.000 5.105 3.460 5.505 ;
      RECT 3.760 5.105 8.520 5.505 ;
      RECT 0.000 5.505 8.520 9.675 ;
      RECT 0.000 9.675 0.080 10.285 ;
      RECT 8.440 9.675 8.520 10.285 ;
      RECT 0.000 10.285 8.520 10.365 ;
  END
END nand2_minimum
END LIBRARY
