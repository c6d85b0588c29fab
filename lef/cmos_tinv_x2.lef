VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_tinv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_tinv_x2 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.155 2.545 1.180 ;
        RECT 2.255 1.180 3.025 1.340 ;
        RECT 2.255 1.340 2.545 1.365 ;
        RECT 2.735 1.155 3.025 1.180 ;
        RECT 2.735 1.340 3.025 1.365 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.600 1.255 1.760 ;
        RECT 1.045 1.760 1.205 2.020 ;
        RECT 1.045 2.020 3.755 2.180 ;
        RECT 2.255 1.995 2.545 2.020 ;
        RECT 2.255 2.180 2.545 2.205 ;
        RECT 3.215 1.995 3.755 2.020 ;
        RECT 3.215 2.180 3.505 2.205 ;
        RECT 3.545 1.600 3.805 1.760 ;
        RECT 3.595 1.760 3.755 1.995 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 2.390 2.480 2.440 ;
        RECT 2.320 2.440 4.265 2.600 ;
        RECT 2.320 2.600 2.480 3.070 ;
        RECT 2.735 2.415 3.025 2.440 ;
        RECT 2.735 2.600 3.025 2.625 ;
        RECT 2.830 0.710 2.990 0.760 ;
        RECT 2.830 0.760 3.500 0.920 ;
        RECT 2.830 0.920 2.990 0.970 ;
        RECT 3.215 1.155 3.505 1.180 ;
        RECT 3.215 1.180 4.265 1.340 ;
        RECT 3.215 1.340 3.505 1.365 ;
        RECT 3.215 2.415 3.505 2.440 ;
        RECT 3.215 2.600 3.505 2.625 ;
        RECT 3.340 0.920 3.500 1.155 ;
        RECT 4.105 1.340 4.265 2.440 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.280 2.810 0.440 3.560 ;
        RECT 1.300 2.810 1.460 3.560 ;
        RECT 3.340 2.810 3.500 3.560 ;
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
        RECT 3.850 0.220 4.010 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.535 1.180 1.715 1.340 ;
      RECT 0.535 1.340 0.695 2.440 ;
      RECT 0.535 2.440 0.950 2.600 ;
      RECT 0.790 0.710 0.950 1.180 ;
      RECT 0.790 2.600 0.950 3.070 ;
      RECT 1.505 1.600 3.295 1.760 ;
      RECT 1.555 1.340 1.715 1.600 ;
      RECT 1.810 0.710 1.970 0.760 ;
      RECT 1.810 0.760 2.480 0.920 ;
      RECT 1.810 0.920 1.970 0.970 ;
      RECT 2.320 0.710 2.480 0.760 ;
      RECT 2.320 0.920 2.480 0.970 ;
  END
END cmos_tinv_x2

END LIBRARY
