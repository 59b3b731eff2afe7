VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO simple_mirror_pmos
  CLASS BLOCK ;
  FOREIGN simple_mirror_pmos ;
  ORIGIN 0.000 0.000 ;
  SIZE 299.895 BY 9.045 ;
  PIN IN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.800 5.435 1.200 5.735 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 0.000 5.935 0.400 6.235 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.490 1.215 298.680 1.625 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.125 299.770 0.535 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 299.895 9.045 ;
    LAYER met1 ;
      RECT 0.000 0.000 299.895 0.125 ;
      RECT 0.000 0.125 1.400 0.535 ;
      RECT 299.770 0.125 299.895 0.535 ;
      RECT 0.000 0.535 299.895 1.215 ;
      RECT 0.000 1.215 2.490 1.625 ;
      RECT 298.680 1.215 299.895 1.625 ;
      RECT 0.000 1.625 299.895 9.045 ;
    LAYER met2 ;
      RECT 0.000 0.000 299.895 0.025 ;
      RECT 0.000 0.025 1.300 0.635 ;
      RECT 299.870 0.025 299.895 0.635 ;
      RECT 0.000 0.635 299.895 1.115 ;
      RECT 0.000 1.115 2.390 1.725 ;
      RECT 298.780 1.115 299.895 1.725 ;
      RECT 0.000 1.725 299.895 5.435 ;
      RECT 0.000 5.435 0.800 5.735 ;
      RECT 1.200 5.435 299.895 5.735 ;
      RECT 0.000 5.735 299.895 5.935 ;
      RECT 0.400 5.935 299.895 6.235 ;
      RECT 0.000 6.235 299.895 9.045 ;
  END
END simple_mirror_pmos
END LIBRARY
