VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO integrating_sampler
  CLASS BLOCK ;
  FOREIGN integrating_sampler ;
  ORIGIN 0.000 0.000 ;
  SIZE 177.010 BY 53.555 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 154.825 0.000 155.125 0.400 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 155.825 0.000 156.125 0.400 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 55.440 53.155 55.740 53.555 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 59.440 53.155 59.740 53.555 ;
    END
  END INN
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 108.825 0.000 109.125 0.400 ;
    END
  END IBIAS
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met3 ;
        RECT 176.610 10.850 177.010 11.150 ;
    END
  END CLK
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 115.255 53.155 115.555 53.555 ;
    END
  END DOUT
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 177.010 53.555 ;
    LAYER met1 ;
      RECT 0.000 0.000 177.010 53.555 ;
    LAYER met2 ;
      RECT 0.000 0.000 177.010 53.555 ;
    LAYER met3 ;
      RECT 0.000 0.000 177.010 10.850 ;
      RECT 0.000 10.850 176.610 11.150 ;
      RECT 0.000 11.150 177.010 53.155 ;
      RECT 0.000 53.155 115.255 53.555 ;
      RECT 115.555 53.155 177.010 53.555 ;
    LAYER met4 ;
      RECT 0.000 0.000 108.825 0.400 ;
      RECT 109.125 0.000 154.825 0.400 ;
      RECT 155.125 0.000 155.825 0.400 ;
      RECT 156.125 0.000 177.010 0.400 ;
      RECT 0.000 0.400 177.010 10.750 ;
      RECT 0.000 10.750 176.510 11.250 ;
      RECT 0.000 11.250 177.010 53.055 ;
      RECT 0.000 53.055 115.155 53.155 ;
      RECT 0.000 53.155 55.440 53.555 ;
      RECT 55.740 53.155 59.440 53.555 ;
      RECT 59.740 53.155 115.155 53.555 ;
      RECT 115.655 53.055 177.010 53.555 ;
  END
END integrating_sampler
END LIBRARY
