# ag_a21oi_4, written by aglo draw from cells/ag_a21oi_4.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_a21oi_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_a21oi_4 0 0 ;
  SIZE 11.040 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.220 0.550 0.480 0.710 ;
        RECT 1.885 0.550 2.145 0.710 ;
        RECT 2.905 0.550 3.165 0.710 ;
        RECT 4.435 0.550 4.695 0.710 ;
        RECT 5.965 0.550 6.225 0.710 ;
        RECT 6.985 0.550 7.245 0.710 ;
        RECT 8.515 0.550 8.775 0.710 ;
        RECT 10.045 0.550 10.305 0.710 ;
        RECT 0.270 0.710 0.430 0.890 ;
        RECT 1.935 0.710 2.095 0.890 ;
        RECT 2.955 0.710 3.115 0.890 ;
        RECT 4.485 0.710 4.645 0.890 ;
        RECT 6.015 0.710 6.175 0.890 ;
        RECT 7.035 0.710 7.195 0.890 ;
        RECT 8.565 0.710 8.725 0.890 ;
        RECT 10.095 0.710 10.255 0.890 ;
        RECT 0.220 0.890 10.305 1.050 ;
        RECT 0.270 1.050 0.430 2.460 ;
        RECT 0.220 2.460 10.815 2.670 ;
        RECT 0.270 2.670 0.430 3.165 ;
        RECT 2.445 2.670 2.605 3.165 ;
        RECT 4.485 2.670 4.645 3.165 ;
        RECT 6.525 2.670 6.685 3.165 ;
        RECT 8.565 2.670 8.725 3.165 ;
        RECT 10.605 2.670 10.765 3.165 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.630 2.040 10.050 2.250 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.120 1.650 9.540 1.860 ;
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
        RECT 1.375 2.955 1.635 3.560 ;
        RECT 3.415 2.955 3.675 3.560 ;
        RECT 5.455 2.955 5.715 3.560 ;
        RECT 7.495 2.955 7.755 3.560 ;
        RECT 9.535 2.955 9.795 3.560 ;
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
        RECT 0.915 0.220 1.075 0.550 ;
        RECT 2.445 0.220 2.605 0.550 ;
        RECT 3.975 0.220 4.135 0.550 ;
        RECT 4.995 0.220 5.155 0.550 ;
        RECT 6.525 0.220 6.685 0.550 ;
        RECT 8.055 0.220 8.215 0.550 ;
        RECT 9.075 0.220 9.235 0.550 ;
        RECT 10.605 0.220 10.765 0.550 ;
        RECT 0.865 0.550 1.125 0.710 ;
        RECT 2.395 0.550 2.655 0.710 ;
        RECT 3.925 0.550 4.185 0.710 ;
        RECT 4.945 0.550 5.205 0.710 ;
        RECT 6.475 0.550 6.735 0.710 ;
        RECT 8.005 0.550 8.265 0.710 ;
        RECT 9.025 0.550 9.285 0.710 ;
        RECT 10.555 0.550 10.815 0.710 ;
    END
  END VSS
END ag_a21oi_4

END LIBRARY
