# lef/ag_a21oi_4.lef of commit 01ea9a8, design review finding R5 (no access point on A1 and A2); kept unchanged
# ag_a21oi_4, written by aglo draw from cells/ag_a21oi_4.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_a21oi_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_a21oi_4 0 0 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.890 8.340 1.050 ;
        RECT 0.345 1.050 0.505 2.310 ;
        RECT 0.295 2.310 8.340 2.520 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 1.940 7.065 2.100 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.600 7.575 1.760 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.260 8.085 1.420 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.940 3.040 1.200 3.560 ;
        RECT 2.980 3.040 3.240 3.560 ;
        RECT 4.000 3.040 4.260 3.560 ;
        RECT 6.040 3.040 6.300 3.560 ;
        RECT 7.060 3.040 7.320 3.560 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.640 0.220 ;
        RECT 1.500 0.220 1.660 0.550 ;
        RECT 2.520 0.220 2.680 0.550 ;
        RECT 4.560 0.220 4.720 0.550 ;
        RECT 5.580 0.220 5.740 0.550 ;
        RECT 7.620 0.220 7.780 0.550 ;
        RECT 1.450 0.550 1.710 0.710 ;
        RECT 2.470 0.550 2.730 0.710 ;
        RECT 4.510 0.550 4.770 0.710 ;
        RECT 5.530 0.550 5.790 0.710 ;
        RECT 7.570 0.550 7.830 0.710 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.295 2.700 7.830 2.860 ;
  END
END ag_a21oi_4

END LIBRARY
