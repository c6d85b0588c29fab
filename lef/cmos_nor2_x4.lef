VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_nor2_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_nor2_x4 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.280 1.600 1.105 1.760 ;
        RECT 0.335 1.575 0.625 1.600 ;
        RECT 0.335 1.760 0.625 1.785 ;
        RECT 0.815 1.575 1.105 1.600 ;
        RECT 0.815 1.760 1.105 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.155 3.505 1.180 ;
        RECT 3.215 1.180 3.550 1.340 ;
        RECT 3.215 1.340 3.505 1.365 ;
        RECT 3.215 1.575 3.505 1.600 ;
        RECT 3.215 1.600 3.550 1.760 ;
        RECT 3.215 1.760 3.505 1.785 ;
        RECT 3.340 1.365 3.500 1.575 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.790 0.710 0.950 1.155 ;
        RECT 0.790 1.155 1.105 1.180 ;
        RECT 0.790 1.180 2.990 1.340 ;
        RECT 0.815 1.340 1.105 1.365 ;
        RECT 1.810 0.710 1.970 1.180 ;
        RECT 2.255 1.155 2.545 1.180 ;
        RECT 2.255 1.340 2.545 1.365 ;
        RECT 2.735 2.415 3.025 2.625 ;
        RECT 2.830 0.710 2.990 1.180 ;
        RECT 2.830 1.340 2.990 2.020 ;
        RECT 2.830 2.020 4.010 2.180 ;
        RECT 2.830 2.180 2.990 2.415 ;
        RECT 2.830 2.625 2.990 2.650 ;
        RECT 3.215 1.995 3.505 2.020 ;
        RECT 3.215 2.180 3.505 2.205 ;
        RECT 3.695 1.995 4.010 2.020 ;
        RECT 3.695 2.180 4.010 2.205 ;
        RECT 3.850 0.710 4.010 1.995 ;
        RECT 3.850 2.205 4.010 2.650 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.790 2.390 0.950 3.560 ;
        RECT 1.810 2.390 1.970 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.280 0.220 0.440 0.970 ;
        RECT 1.300 0.220 1.460 0.970 ;
        RECT 2.320 0.220 2.480 0.970 ;
        RECT 3.340 0.220 3.500 0.970 ;
        RECT 4.360 0.220 4.520 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.280 2.020 2.480 2.180 ;
      RECT 0.280 2.180 0.440 3.070 ;
      RECT 1.300 2.180 1.460 3.070 ;
      RECT 2.320 2.180 2.480 2.860 ;
      RECT 2.320 2.860 4.520 3.020 ;
      RECT 2.320 3.020 2.480 3.070 ;
      RECT 3.340 2.390 3.500 2.860 ;
      RECT 3.340 3.020 3.500 3.070 ;
      RECT 4.360 2.390 4.520 2.860 ;
      RECT 4.360 3.020 4.520 3.070 ;
  END
END cmos_nor2_x4

END LIBRARY
