VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos_wmunit_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos_wmunit_x1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN LO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.575 4.945 1.600 ;
        RECT 4.655 1.600 5.290 1.760 ;
        RECT 4.655 1.760 4.985 1.785 ;
        RECT 4.655 1.995 4.985 2.180 ;
        RECT 4.655 2.180 4.945 2.205 ;
        RECT 4.825 1.785 4.985 1.995 ;
    END
  END LO
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.480 1.600 3.025 1.760 ;
        RECT 2.735 1.575 3.025 1.600 ;
        RECT 2.735 1.760 3.025 1.785 ;
        RECT 2.735 1.995 3.025 2.205 ;
        RECT 2.785 1.785 2.945 1.995 ;
    END
  END S
  PIN R
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.185 1.600 0.445 1.760 ;
        RECT 0.235 1.760 0.395 1.995 ;
        RECT 0.235 1.995 0.625 2.020 ;
        RECT 0.235 2.020 0.650 2.180 ;
        RECT 0.335 2.180 0.650 2.205 ;
        RECT 0.335 2.415 0.650 2.600 ;
        RECT 0.335 2.600 0.625 2.625 ;
        RECT 0.490 2.205 0.650 2.415 ;
    END
  END R
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.575 3.505 1.600 ;
        RECT 3.215 1.600 3.985 1.760 ;
        RECT 3.215 1.760 3.505 1.785 ;
        RECT 3.695 1.575 3.985 1.600 ;
        RECT 3.695 1.760 3.985 1.785 ;
    END
  END RST
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.825 0.710 4.985 1.155 ;
        RECT 4.825 1.155 5.425 1.180 ;
        RECT 4.825 1.180 6.005 1.340 ;
        RECT 5.135 1.340 5.905 1.365 ;
        RECT 5.335 2.020 5.905 2.205 ;
        RECT 5.335 2.205 5.495 2.650 ;
        RECT 5.590 1.365 5.750 1.575 ;
        RECT 5.590 1.575 5.905 1.785 ;
        RECT 5.590 1.785 5.750 1.995 ;
        RECT 5.590 1.995 5.905 2.020 ;
        RECT 5.615 1.155 6.005 1.180 ;
        RECT 5.845 0.710 6.005 1.155 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
        RECT 0.235 2.810 0.395 3.560 ;
        RECT 3.295 2.810 3.455 3.560 ;
        RECT 4.315 2.810 4.475 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 0.235 0.220 0.395 0.970 ;
        RECT 1.255 0.220 1.415 0.970 ;
        RECT 2.275 0.220 2.435 0.970 ;
        RECT 3.295 0.220 3.455 0.970 ;
        RECT 4.315 0.220 4.475 0.970 ;
        RECT 5.335 0.220 5.495 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.745 0.710 0.905 1.600 ;
      RECT 0.745 1.600 1.160 1.760 ;
      RECT 1.000 1.760 1.160 2.810 ;
      RECT 1.000 2.810 1.415 2.860 ;
      RECT 1.000 2.860 2.435 3.020 ;
      RECT 1.205 1.180 3.965 1.340 ;
      RECT 1.255 3.020 1.415 3.070 ;
      RECT 1.510 1.340 1.670 2.390 ;
      RECT 1.510 2.390 1.925 2.600 ;
      RECT 1.765 2.600 1.925 2.650 ;
      RECT 1.970 1.600 2.230 1.760 ;
      RECT 2.020 1.760 2.180 2.020 ;
      RECT 2.020 2.020 2.435 2.180 ;
      RECT 2.275 2.180 2.435 2.440 ;
      RECT 2.275 2.440 3.455 2.600 ;
      RECT 2.275 2.600 2.435 2.860 ;
      RECT 2.785 0.710 2.945 1.180 ;
      RECT 3.295 2.020 4.475 2.180 ;
      RECT 3.295 2.180 3.455 2.440 ;
      RECT 3.805 0.710 3.965 1.180 ;
      RECT 3.805 2.390 3.965 2.440 ;
      RECT 3.805 2.440 4.985 2.600 ;
      RECT 3.805 2.600 3.965 3.070 ;
      RECT 4.265 1.180 4.525 1.340 ;
      RECT 4.315 1.340 4.475 2.020 ;
      RECT 4.825 2.390 4.985 2.440 ;
      RECT 4.825 2.600 4.985 2.860 ;
      RECT 4.825 2.860 6.005 3.020 ;
      RECT 4.825 3.020 4.985 3.070 ;
      RECT 5.845 2.390 6.005 2.860 ;
      RECT 5.845 3.020 6.005 3.070 ;
  END
END cmos_wmunit_x1

END LIBRARY
