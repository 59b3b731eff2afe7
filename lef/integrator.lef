VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO integrator
  CLASS BLOCK ;
  FOREIGN integrator ;
  ORIGIN 0.000 0.000 ;
  SIZE 107.970 BY 50.175 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 107.570 18.850 107.970 19.150 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 107.570 19.850 107.970 20.150 ;
        RECT 107.570 22.850 107.970 23.150 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 55.440 49.775 55.740 50.175 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 59.440 49.775 59.740 50.175 ;
    END
  END INN
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 107.570 7.345 107.970 7.645 ;
    END
  END IBIAS
  PIN RSTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 107.570 17.850 107.970 18.150 ;
    END
  END RSTN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 107.570 20.850 107.970 21.150 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 107.570 21.850 107.970 22.150 ;
    END
  END OUTN
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 107.970 50.175 ;
    LAYER met1 ;
      RECT 0.000 0.000 107.970 50.175 ;
    LAYER met2 ;
      RECT 0.000 0.000 107.970 50.175 ;
    LAYER met3 ;
      RECT 0.000 0.000 107.970 7.345 ;
      RECT 0.000 7.345 107.570 7.645 ;
      RECT 0.000 7.645 107.970 17.850 ;
      RECT 0.000 17.850 107.570 18.150 ;
      RECT 0.000 18.150 107.970 18.850 ;
      RECT 0.000 18.850 107.570 19.150 ;
      RECT 0.000 19.150 107.970 19.850 ;
      RECT 0.000 19.850 107.570 20.150 ;
      RECT 0.000 20.150 107.970 20.850 ;
      RECT 0.000 20.850 107.570 21.150 ;
      RECT 0.000 21.150 107.970 21.850 ;
      RECT 0.000 21.850 107.570 22.150 ;
      RECT 0.000 22.150 107.970 22.850 ;
      RECT 0.000 22.850 107.570 23.150 ;
      RECT 0.000 23.150 107.970 50.175 ;
    LAYER met4 ;
      RECT 0.000 0.000 107.970 7.245 ;
      RECT 0.000 7.245 107.470 7.745 ;
      RECT 0.000 7.745 107.970 17.750 ;
      RECT 0.000 17.750 107.470 18.250 ;
      RECT 0.000 18.250 107.970 18.750 ;
      RECT 0.000 18.750 107.470 19.250 ;
      RECT 0.000 19.250 107.970 19.750 ;
      RECT 0.000 19.750 107.470 20.250 ;
      RECT 0.000 20.250 107.970 20.750 ;
      RECT 0.000 20.750 107.470 21.250 ;
      RECT 0.000 21.250 107.970 21.750 ;
      RECT 0.000 21.750 107.470 22.250 ;
      RECT 0.000 22.250 107.970 22.750 ;
      RECT 0.000 22.750 107.470 23.250 ;
      RECT 0.000 23.250 107.970 49.775 ;
      RECT 0.000 49.775 55.440 50.175 ;
      RECT 55.740 49.775 59.440 50.175 ;
      RECT 59.740 49.775 107.970 50.175 ;
  END
END integrator
END LIBRARY
