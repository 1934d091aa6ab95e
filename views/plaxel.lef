# Plaxel standard cells: abstract view written by `python -m plaxel.views.lef` from the cell GDS.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE plx_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END plx_site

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
  OBS
    LAYER Metal1 ;
      RECT 0.370 0.150 0.530 1.100 ;
      RECT 0.370 1.760 0.530 3.210 ;
  END
END plx_inv_1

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

END LIBRARY
