VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO latch_sampler
  CLASS BLOCK ;
  FOREIGN latch_sampler ;
  ORIGIN 0.000 0.000 ;
  SIZE 43.680 BY 28.955 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 11.850 16.610 31.830 17.020 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 10.760 0.125 32.920 0.535 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 10.210 0.000 10.510 0.400 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met3 ;
        RECT 33.170 0.000 33.470 0.400 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.130 0.400 18.430 ;
    END
  END CLK
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 37.410 28.555 37.710 28.955 ;
    END
  END DOUT
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 43.680 28.955 ;
    LAYER met1 ;
      RECT 0.000 0.000 43.680 0.125 ;
      RECT 0.000 0.125 10.760 0.535 ;
      RECT 32.920 0.125 43.680 0.535 ;
      RECT 0.000 0.535 43.680 16.610 ;
      RECT 0.000 16.610 11.850 17.020 ;
      RECT 31.830 16.610 43.680 17.020 ;
      RECT 0.000 17.020 43.680 28.955 ;
    LAYER met2 ;
      RECT 0.000 0.000 43.680 0.025 ;
      RECT 0.000 0.025 10.660 0.635 ;
      RECT 33.020 0.025 43.680 0.635 ;
      RECT 0.000 0.635 43.680 16.510 ;
      RECT 0.000 16.510 12.355 17.120 ;
      RECT 12.720 16.510 13.260 17.120 ;
      RECT 14.010 16.510 14.980 17.120 ;
      RECT 20.865 16.510 21.405 17.120 ;
      RECT 22.275 16.510 22.815 17.120 ;
      RECT 28.700 16.510 29.670 17.120 ;
      RECT 30.420 16.510 30.960 17.120 ;
      RECT 31.325 16.510 43.680 17.120 ;
      RECT 0.000 17.120 43.680 28.955 ;
    LAYER met3 ;
      RECT 10.510 0.000 33.170 0.025 ;
      RECT 0.000 0.000 10.210 0.400 ;
      RECT 10.510 0.025 10.810 0.400 ;
      RECT 32.870 0.025 33.170 0.400 ;
      RECT 33.470 0.000 43.680 0.400 ;
      RECT 0.000 0.400 10.810 0.635 ;
      RECT 32.870 0.400 43.680 0.635 ;
      RECT 0.000 0.635 43.680 16.510 ;
      RECT 0.000 16.510 12.355 17.120 ;
      RECT 12.720 16.510 13.260 17.120 ;
      RECT 14.010 16.510 14.980 17.120 ;
      RECT 20.865 16.510 21.405 17.120 ;
      RECT 22.275 16.510 22.815 17.120 ;
      RECT 28.700 16.510 29.670 17.120 ;
      RECT 30.420 16.510 30.960 17.120 ;
      RECT 31.325 16.510 43.680 17.120 ;
      RECT 0.000 17.120 43.680 18.130 ;
      RECT 0.400 18.130 43.680 18.430 ;
      RECT 0.000 18.430 43.680 28.555 ;
      RECT 0.000 28.555 37.410 28.955 ;
      RECT 37.710 28.555 43.680 28.955 ;
    LAYER met4 ;
      RECT 10.610 0.000 33.070 0.025 ;
      RECT 0.000 0.000 10.110 0.500 ;
      RECT 10.610 0.025 10.810 0.500 ;
      RECT 32.870 0.025 33.070 0.500 ;
      RECT 33.570 0.000 43.680 0.500 ;
      RECT 0.000 0.500 10.810 0.635 ;
      RECT 32.870 0.500 43.680 0.635 ;
      RECT 0.000 0.635 43.680 16.510 ;
      RECT 0.000 16.510 12.355 17.120 ;
      RECT 12.720 16.510 13.260 17.120 ;
      RECT 14.010 16.510 14.980 17.120 ;
      RECT 20.865 16.510 21.405 17.120 ;
      RECT 22.275 16.510 22.815 17.120 ;
      RECT 28.700 16.510 29.670 17.120 ;
      RECT 30.420 16.510 30.960 17.120 ;
      RECT 31.325 16.510 43.680 17.120 ;
      RECT 0.000 17.120 43.680 18.030 ;
      RECT 0.500 18.030 43.680 18.530 ;
      RECT 0.000 18.530 43.680 28.455 ;
      RECT 0.000 28.455 37.310 28.955 ;
      RECT 37.810 28.455 43.680 28.955 ;
  END
END latch_sampler
END LIBRARY
