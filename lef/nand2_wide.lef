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
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.890 5.885 6.190 6.285 ;
    END
  END A
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.460 5.885 3.760 6.285 ;
    END
  END B
  PIN Y
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 3.890 6.685 4.190 7.085 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 3.525 1.180 5.380 1.510 ;
      RECT 3.955 1.825 4.125 3.855 ;
      RECT 4.740 1.825 4.910 3.855 ;
      RECT 5.525 1.825 5.695 3.855 ;
      RECT 1.375 1.825 1.545 4.170 ;
      RECT 2.165 1.825 2.335 4.170 ;
      RECT 1.375 4.170 2.335 4.500 ;
      RECT 4.270 4.170 6.125 4.500 ;
      RECT 7.825 1.825 7.995 4.170 ;
      RECT 8.615 1.825 8.785 4.170 ;
      RECT 7.825 4.170 8.785 4.500 ;
      RECT 0.180 0.125 9.980 0.535 ;
      RECT 0.180 0.535 0.590 5.735 ;
      RECT 9.570 0.535 9.980 5.735 ;
      RECT 0.180 5.735 9.980 6.145 ;
      RECT 4.270 8.970 6.125 9.300 ;
      RECT 1.375 8.970 2.335 9.300 ;
      RECT 1.375 9.300 1.545 12.485 ;
      RECT 2.165 9.300 2.335 12.485 ;
      RECT 3.955 9.775 4.125 12.485 ;
      RECT 4.740 9.775 4.910 12.485 ;
      RECT 5.525 9.775 5.695 12.485 ;
      RECT 7.825 8.970 8.785 9.300 ;
      RECT 7.825 9.300 7.995 12.485 ;
      RECT 8.615 9.300 8.785 12.485 ;
      RECT 3.525 12.960 5.380 13.290 ;
      RECT 0.180 6.825 9.980 7.235 ;
      RECT 0.180 7.235 0.590 13.935 ;
      RECT 9.570 7.235 9.980 13.935 ;
      RECT 0.180 13.935 9.980 14.345 ;
    LAYER met1 ;
      RECT 1.330 0.535 1.590 3.885 ;
      RECT 2.120 0.535 2.380 3.885 ;
      RECT 4.695 1.795 4.955 3.885 ;
      RECT 5.480 0.535 5.740 3.885 ;
      RECT 7.780 0.535 8.040 3.885 ;
      RECT 8.570 0.535 8.830 3.885 ;
      RECT 3.480 1.135 3.740 5.135 ;
      RECT 3.910 1.795 4.170 5.135 ;
      RECT 5.910 4.125 6.170 5.135 ;
      RECT 0.180 0.535 0.590 5.735 ;
      RECT 9.570 0.535 9.980 5.735 ;
      RECT 0.180 5.735 9.980 6.145 ;
      RECT 5.910 7.835 6.170 9.345 ;
      RECT 3.910 8.335 4.170 12.535 ;
      RECT 5.480 8.335 5.740 12.535 ;
      RECT 3.480 7.835 3.740 13.335 ;
      RECT 1.330 9.725 1.590 13.935 ;
      RECT 2.120 9.725 2.380 13.935 ;
      RECT 4.695 9.725 4.955 13.935 ;
      RECT 7.780 9.725 8.040 13.935 ;
      RECT 8.570 9.725 8.830 13.935 ;
      RECT 0.180 6.825 9.980 7.235 ;
      RECT 0.180 7.235 0.590 13.935 ;
      RECT 9.570 7.235 9.980 13.935 ;
    LAYER met2 ;
      RECT 3.480 4.815 3.740 5.885 ;
      RECT 5.910 4.815 6.170 5.885 ;
      RECT 3.910 4.815 4.170 6.685 ;
      RECT 3.480 6.285 3.740 8.155 ;
      RECT 5.910 6.285 6.170 8.155 ;
      RECT 3.910 7.085 4.170 8.365 ;
      RECT 3.880 8.365 5.770 8.625 ;
      RECT 3.910 8.625 4.170 8.655 ;
  END
END nand2_wide
END LIBRARY
