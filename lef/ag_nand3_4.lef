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
        RECT 0.290 0.770 0.450 2.290 ;
        RECT 3.755 1.120 3.915 2.290 ;
        RECT 7.220 0.770 7.380 2.290 ;
        RECT 0.290 2.290 7.380 2.530 ;
        RECT 0.290 2.530 0.450 3.230 ;
        RECT 1.445 2.530 1.605 3.230 ;
        RECT 2.600 2.530 2.760 3.230 ;
        RECT 3.755 2.530 3.915 3.230 ;
        RECT 4.910 2.530 5.070 3.230 ;
        RECT 6.065 2.530 6.225 3.230 ;
        RECT 7.220 2.530 7.380 3.230 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.895 0.735 7.040 0.945 ;
        RECT 6.830 0.945 6.990 1.920 ;
        RECT 0.630 1.920 3.575 2.080 ;
        RECT 4.095 1.920 7.040 2.080 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.855 0.780 4.815 0.940 ;
        RECT 0.630 0.735 1.775 0.945 ;
        RECT 1.190 0.945 1.350 1.580 ;
        RECT 2.855 0.940 3.015 1.580 ;
        RECT 4.655 0.940 4.815 1.580 ;
        RECT 1.140 1.580 3.065 1.740 ;
        RECT 4.605 1.580 6.530 1.740 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.400 2.555 0.440 ;
        RECT 5.115 0.400 5.375 0.440 ;
        RECT 2.295 0.440 5.375 0.600 ;
        RECT 2.295 0.600 2.675 1.400 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.885 2.710 1.145 3.560 ;
        RECT 1.905 2.710 2.165 3.560 ;
        RECT 3.060 2.710 3.320 3.560 ;
        RECT 4.350 2.710 4.610 3.560 ;
        RECT 5.505 2.710 5.765 3.560 ;
        RECT 6.525 2.710 6.785 3.560 ;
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
        RECT 1.955 0.220 2.115 1.370 ;
        RECT 5.555 0.220 5.715 1.370 ;
    END
  END VSS
END ag_nand3_4

END LIBRARY
