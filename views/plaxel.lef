# Plaxel standard cells: abstract view written by `python -m plaxel.views.lef` from the cell GDS.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE plx_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END plx_site

MACRO plx_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_buf_1 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.210 2.820 0.640 3.030 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.500 1.545 2.860 ;
    END
  END X
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.740 0.470 1.300 ;
      RECT 0.310 1.300 1.155 1.560 ;
      RECT 0.310 1.560 0.470 2.640 ;
      RECT 0.850 0.150 1.010 1.100 ;
      RECT 0.850 1.760 1.010 3.210 ;
  END
END plx_buf_1

MACRO plx_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_buf_2 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.210 2.820 0.640 3.030 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 2.400 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 2.400 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.500 1.545 2.860 ;
    END
  END X
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.310 0.500 0.470 1.300 ;
      RECT 0.310 1.300 1.155 1.560 ;
      RECT 0.310 1.560 0.470 2.640 ;
      RECT 0.850 0.150 1.010 1.100 ;
      RECT 0.850 1.760 1.010 3.210 ;
      RECT 1.870 0.150 2.030 1.100 ;
      RECT 1.870 1.760 2.030 3.210 ;
  END
END plx_buf_2

MACRO plx_cfgbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_cfgbit 0 0 ;
  SIZE 3.360 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 0.500 3.020 1.100 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.340 0.500 0.585 1.100 ;
    END
  END DB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.500 2.505 2.260 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.500 1.065 2.260 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.360 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.360 0.150 ;
    END
  END VSS
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 2.820 1.585 3.030 ;
    END
  END WE
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 1.065 1.600 2.115 1.760 ;
      RECT 1.245 1.260 2.295 1.420 ;
      RECT 1.600 0.150 1.760 0.760 ;
      RECT 1.765 2.000 1.925 3.210 ;
  END
END plx_cfgbit

MACRO plx_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN plx_fill_1 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.480 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.480 0.150 ;
    END
  END VSS
END plx_fill_1

MACRO plx_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_inv_1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.300 0.675 1.560 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.500 1.065 2.860 ;
    END
  END Y
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.150 0.530 1.100 ;
      RECT 0.370 1.760 0.530 3.210 ;
  END
END plx_inv_1

MACRO plx_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_inv_2 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.300 1.300 0.675 1.560 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.500 1.065 2.860 ;
    END
  END Y
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.150 0.530 1.100 ;
      RECT 0.370 1.760 0.530 3.210 ;
      RECT 1.390 0.150 1.550 1.100 ;
      RECT 1.390 1.760 1.550 3.210 ;
  END
END plx_inv_2

MACRO plx_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_mux2_1 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.780 0.690 2.640 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.660 1.830 2.025 2.640 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 2.820 0.585 3.030 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 0.330 2.160 0.540 ;
    END
  END SB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 3.840 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 3.840 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.740 3.550 2.860 ;
    END
  END X
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 1.095 0.780 1.255 2.820 ;
      RECT 1.095 2.820 2.670 3.030 ;
      RECT 1.660 0.780 1.820 1.830 ;
      RECT 2.000 0.540 2.160 1.650 ;
      RECT 2.340 0.740 2.500 1.300 ;
      RECT 2.340 1.300 3.210 1.560 ;
      RECT 2.340 1.560 2.500 2.640 ;
      RECT 2.880 0.150 3.040 1.100 ;
      RECT 2.880 1.760 3.040 3.210 ;
      RECT 3.390 0.500 3.550 1.740 ;
  END
END plx_mux2_1

MACRO plx_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_mux4_1 0 0 ;
  SIZE 7.200 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.170 1.285 2.505 1.575 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.285 3.465 1.575 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.285 1.650 1.575 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.360 1.285 0.585 1.575 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 2.820 1.105 3.030 ;
    END
  END S0
  PIN S0B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.830 2.820 3.255 3.030 ;
    END
  END S0B
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.995 2.820 5.425 3.030 ;
    END
  END S1
  PIN S1B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.555 2.820 3.985 3.030 ;
    END
  END S1B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 7.200 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 7.200 0.150 ;
    END
  END VSS
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.500 6.825 2.860 ;
    END
  END X
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.360 0.500 0.520 1.285 ;
      RECT 0.360 1.575 0.520 2.630 ;
      RECT 0.925 0.500 5.160 0.660 ;
      RECT 0.925 0.660 1.085 2.630 ;
      RECT 1.490 0.840 1.650 1.285 ;
      RECT 1.490 1.575 1.650 2.630 ;
      RECT 1.830 1.210 1.990 2.820 ;
      RECT 2.170 0.840 2.330 1.285 ;
      RECT 2.170 1.575 2.330 2.630 ;
      RECT 2.735 0.840 2.895 2.480 ;
      RECT 2.735 2.480 4.030 2.640 ;
      RECT 3.300 0.840 3.460 1.285 ;
      RECT 3.300 1.575 3.460 2.160 ;
      RECT 3.870 0.840 4.030 2.480 ;
      RECT 4.435 0.840 4.595 2.480 ;
      RECT 4.435 2.480 5.765 2.640 ;
      RECT 5.000 0.660 5.160 2.160 ;
      RECT 5.590 0.740 5.750 1.300 ;
      RECT 5.590 1.300 6.435 1.560 ;
      RECT 5.590 1.560 5.750 2.160 ;
      RECT 5.605 2.640 5.765 2.820 ;
      RECT 5.605 2.820 5.920 3.030 ;
      RECT 6.130 0.150 6.290 1.100 ;
      RECT 6.130 1.760 6.290 3.210 ;
  END
END plx_mux4_1

MACRO plx_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN plx_tap 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 0.960 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 0.960 0.150 ;
    END
  END VSS
END plx_tap

MACRO plx_tgsw
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_tgsw 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.500 0.645 2.860 ;
    END
  END A
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.300 1.685 1.560 ;
    END
  END C
  PIN CB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.820 1.765 3.030 ;
    END
  END CB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.920 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.920 0.150 ;
    END
  END VSS
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.500 1.155 2.860 ;
    END
  END Y
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
END plx_tgsw

MACRO plx_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_tiehi 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.760 1.065 2.860 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.150 0.530 1.100 ;
      RECT 0.370 1.760 0.530 3.210 ;
      RECT 0.880 0.840 1.040 1.560 ;
  END
END plx_tiehi

MACRO plx_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN plx_tielo 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE plx_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.500 1.065 1.100 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.210 1.440 3.510 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.150 1.440 0.150 ;
    END
  END VSS
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
  END VPW
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.150 0.530 1.100 ;
      RECT 0.370 1.760 0.530 3.210 ;
      RECT 0.880 1.300 1.040 2.020 ;
  END
END plx_tielo

END LIBRARY
