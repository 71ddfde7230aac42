# ag_o21ai_4, written by aglo draw from cells/ag_o21ai_4.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_o21ai_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_o21ai_4 0 0 ;
  SIZE 11.040 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 0.890 10.815 1.050 ;
        RECT 0.270 1.050 0.430 2.460 ;
        RECT 0.220 2.460 10.815 2.670 ;
        RECT 0.915 2.670 1.075 3.065 ;
        RECT 2.445 2.670 2.605 3.065 ;
        RECT 3.975 2.670 4.135 3.065 ;
        RECT 4.995 2.670 5.155 3.065 ;
        RECT 6.525 2.670 6.685 3.065 ;
        RECT 8.055 2.670 8.215 3.065 ;
        RECT 9.075 2.670 9.235 3.065 ;
        RECT 10.605 2.670 10.765 3.065 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 2.040 9.540 2.250 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.630 1.650 10.050 1.860 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 1.260 10.560 1.470 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 2.855 0.480 3.560 ;
        RECT 1.885 2.855 2.145 3.560 ;
        RECT 2.905 2.855 3.165 3.560 ;
        RECT 4.435 2.855 4.695 3.560 ;
        RECT 5.965 2.855 6.225 3.560 ;
        RECT 6.985 2.855 7.245 3.560 ;
        RECT 8.515 2.855 8.775 3.560 ;
        RECT 10.045 2.855 10.305 3.560 ;
        RECT 0.000 3.560 11.040 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.040 0.220 ;
        RECT 1.425 0.220 1.585 0.550 ;
        RECT 3.465 0.220 3.625 0.550 ;
        RECT 5.505 0.220 5.665 0.550 ;
        RECT 7.545 0.220 7.705 0.550 ;
        RECT 9.585 0.220 9.745 0.550 ;
        RECT 1.375 0.550 1.635 0.710 ;
        RECT 3.415 0.550 3.675 0.710 ;
        RECT 5.455 0.550 5.715 0.710 ;
        RECT 7.495 0.550 7.755 0.710 ;
        RECT 9.535 0.550 9.795 0.710 ;
    END
  END VSS
END ag_o21ai_4

END LIBRARY
