VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_tinv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_tinv_x1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 0.735 1.585 0.945 ;
        RECT 1.295 1.155 1.585 1.180 ;
        RECT 1.295 1.180 1.825 1.340 ;
        RECT 1.295 1.340 1.585 1.365 ;
        RECT 1.360 0.945 1.520 1.155 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 1.600 0.625 1.760 ;
        RECT 0.335 1.575 0.625 1.600 ;
        RECT 0.335 1.760 0.625 1.785 ;
        RECT 0.335 1.995 0.625 2.205 ;
        RECT 0.340 1.785 0.500 1.995 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.415 2.285 2.600 ;
        RECT 1.775 2.600 2.065 2.625 ;
        RECT 1.775 2.835 2.065 3.045 ;
        RECT 1.870 0.710 2.030 0.760 ;
        RECT 1.870 0.760 2.285 0.970 ;
        RECT 1.870 2.390 2.285 2.415 ;
        RECT 1.870 2.625 2.030 2.835 ;
        RECT 1.870 3.045 2.030 3.070 ;
        RECT 2.125 0.970 2.285 2.390 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.880 4.000 ;
        RECT 0.850 2.810 1.010 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.850 0.220 1.010 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.340 0.710 0.500 1.180 ;
      RECT 0.340 1.180 1.010 1.340 ;
      RECT 0.340 2.440 1.010 2.600 ;
      RECT 0.340 2.600 0.500 3.070 ;
      RECT 0.850 1.340 1.010 1.600 ;
      RECT 0.850 1.600 1.315 1.760 ;
      RECT 0.850 1.760 1.010 2.440 ;
  END
END cmos_tinv_x1

END LIBRARY
