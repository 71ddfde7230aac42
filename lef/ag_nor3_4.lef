# ag_nor3_4, written by aglo draw from cells/ag_nor3_4.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_nor3_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_nor3_4 0 0 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.890 7.830 1.050 ;
        RECT 0.345 1.050 0.505 2.460 ;
        RECT 0.295 2.460 6.810 2.670 ;
        RECT 0.345 2.670 0.505 3.165 ;
        RECT 3.540 2.670 3.700 3.165 ;
        RECT 6.600 2.670 6.760 3.165 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 1.260 8.085 1.470 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 1.650 7.575 1.860 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 2.040 7.065 2.250 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 2.955 2.220 3.560 ;
        RECT 5.020 2.955 5.280 3.560 ;
        RECT 8.080 2.955 8.340 3.560 ;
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
        RECT 0.990 0.220 1.150 0.550 ;
        RECT 2.010 0.220 2.170 0.550 ;
        RECT 3.030 0.220 3.190 0.550 ;
        RECT 4.050 0.220 4.210 0.550 ;
        RECT 5.070 0.220 5.230 0.550 ;
        RECT 6.090 0.220 6.250 0.550 ;
        RECT 7.110 0.220 7.270 0.550 ;
        RECT 8.130 0.220 8.290 0.550 ;
        RECT 0.940 0.550 1.200 0.710 ;
        RECT 1.960 0.550 2.220 0.710 ;
        RECT 2.980 0.550 3.240 0.710 ;
        RECT 4.000 0.550 4.260 0.710 ;
        RECT 5.020 0.550 5.280 0.710 ;
        RECT 6.040 0.550 6.300 0.710 ;
        RECT 7.060 0.550 7.320 0.710 ;
        RECT 8.080 0.550 8.340 0.710 ;
    END
  END VSS
END ag_nor3_4

END LIBRARY
