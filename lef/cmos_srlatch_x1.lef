VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_srlatch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_srlatch_x1 0 0 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.575 3.025 1.600 ;
        RECT 2.735 1.600 3.085 1.760 ;
        RECT 2.735 1.760 3.035 1.785 ;
        RECT 2.735 1.995 3.035 2.180 ;
        RECT 2.735 2.180 3.025 2.205 ;
        RECT 2.875 1.785 3.035 1.995 ;
    END
  END S
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 1.180 0.625 1.340 ;
        RECT 0.325 1.340 0.625 1.365 ;
        RECT 0.325 1.365 0.485 1.575 ;
        RECT 0.325 1.575 0.625 1.760 ;
        RECT 0.335 1.155 0.625 1.180 ;
        RECT 0.335 1.760 0.625 1.785 ;
    END
  END R
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.995 1.105 2.020 ;
        RECT 0.815 2.020 1.250 2.205 ;
        RECT 0.835 0.710 0.995 1.180 ;
        RECT 0.835 1.180 2.065 1.340 ;
        RECT 0.835 1.340 0.995 1.995 ;
        RECT 1.090 2.205 1.250 2.390 ;
        RECT 1.090 2.390 1.505 2.600 ;
        RECT 1.295 2.835 1.585 3.045 ;
        RECT 1.345 2.600 1.505 2.835 ;
        RECT 1.345 3.045 1.505 3.070 ;
        RECT 1.775 1.155 2.065 1.180 ;
        RECT 1.775 1.340 2.065 1.365 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.600 2.545 1.760 ;
        RECT 1.855 1.760 2.015 3.070 ;
        RECT 2.255 1.155 2.545 1.365 ;
        RECT 2.255 1.575 2.545 1.600 ;
        RECT 2.255 1.760 2.545 1.785 ;
        RECT 2.365 0.710 2.525 1.155 ;
        RECT 2.365 1.365 2.525 1.575 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 0.325 2.390 0.485 3.560 ;
        RECT 2.875 2.390 3.035 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.360 0.220 ;
        RECT 0.325 0.220 0.485 0.970 ;
        RECT 1.345 0.220 1.505 0.970 ;
        RECT 1.855 0.220 2.015 0.970 ;
        RECT 2.875 0.220 3.035 0.970 ;
    END
  END VSS
END cmos_srlatch_x1

END LIBRARY
