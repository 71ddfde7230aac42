# ag_nand3_4, written by aglo draw from cells/ag_nand3_4.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_nand3_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_nand3_4 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.770 0.455 2.290 ;
        RECT 3.760 1.120 3.920 2.290 ;
        RECT 7.225 0.770 7.385 2.290 ;
        RECT 0.295 2.290 7.385 2.530 ;
        RECT 0.295 2.530 0.455 3.230 ;
        RECT 1.450 2.530 1.610 3.230 ;
        RECT 2.605 2.530 2.765 3.230 ;
        RECT 3.760 2.530 3.920 3.230 ;
        RECT 4.915 2.530 5.075 3.230 ;
        RECT 6.070 2.530 6.230 3.230 ;
        RECT 7.225 2.530 7.385 3.230 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.900 0.735 7.045 0.945 ;
        RECT 6.835 0.945 6.995 1.920 ;
        RECT 0.635 1.920 3.580 2.080 ;
        RECT 4.100 1.920 7.045 2.080 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 0.780 4.820 0.940 ;
        RECT 0.635 0.735 1.780 0.945 ;
        RECT 1.195 0.945 1.355 1.580 ;
        RECT 2.860 0.940 3.020 1.580 ;
        RECT 4.660 0.940 4.820 1.580 ;
        RECT 1.145 1.580 3.070 1.740 ;
        RECT 4.610 1.580 6.535 1.740 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.300 0.400 2.560 0.440 ;
        RECT 5.120 0.400 5.380 0.440 ;
        RECT 2.300 0.440 5.380 0.600 ;
        RECT 2.300 0.600 2.680 1.400 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 2.710 1.150 3.560 ;
        RECT 1.910 2.710 2.170 3.560 ;
        RECT 3.065 2.710 3.325 3.560 ;
        RECT 4.355 2.710 4.615 3.560 ;
        RECT 5.510 2.710 5.770 3.560 ;
        RECT 6.530 2.710 6.790 3.560 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 1.960 0.220 2.120 1.370 ;
        RECT 5.560 0.220 5.720 1.370 ;
    END
  END VSS
END ag_nand3_4

END LIBRARY
