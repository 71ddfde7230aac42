# ag_pdslice_2, written by aglo draw from cells/ag_pdslice_2.json; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ag_pdslice_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ag_pdslice_2 0 0 ;
  SIZE 57.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN GATE_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.590 0.550 30.850 0.710 ;
        RECT 30.640 0.710 30.800 0.890 ;
        RECT 30.590 0.890 30.850 1.050 ;
        RECT 22.605 0.915 26.060 1.075 ;
        RECT 15.930 1.420 17.720 1.630 ;
        RECT 30.640 1.050 30.800 2.130 ;
        RECT 19.910 2.130 22.345 2.340 ;
        RECT 30.590 2.130 33.025 2.340 ;
        RECT 22.655 1.075 22.815 2.485 ;
        RECT 22.605 2.485 22.895 2.695 ;
        RECT 19.960 2.340 20.120 2.730 ;
        RECT 22.135 2.340 22.295 2.730 ;
        RECT 30.640 2.340 30.800 2.885 ;
        RECT 32.815 2.340 32.975 2.885 ;
      LAYER Via1 ;
        RECT 15.980 1.430 16.170 1.620 ;
        RECT 21.780 2.140 21.970 2.330 ;
        RECT 31.950 2.140 32.140 2.330 ;
        RECT 22.655 2.495 22.845 2.685 ;
      LAYER Metal2 ;
        RECT 15.975 1.380 16.175 2.240 ;
        RECT 21.775 1.805 21.975 2.525 ;
        RECT 31.945 1.805 32.145 2.525 ;
        RECT 22.650 1.950 22.850 2.735 ;
      LAYER Via2 ;
        RECT 15.980 2.000 16.170 2.190 ;
        RECT 21.780 2.000 21.970 2.190 ;
        RECT 22.655 2.000 22.845 2.190 ;
        RECT 31.950 2.000 32.140 2.190 ;
      LAYER Metal3 ;
        RECT 15.930 1.995 32.190 2.195 ;
    END
  END GATE_P
  PIN GATE_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 42.545 0.550 42.805 0.710 ;
        RECT 44.720 0.550 44.980 0.710 ;
        RECT 50.485 0.550 50.745 0.710 ;
        RECT 52.660 0.550 52.920 0.710 ;
        RECT 42.595 0.710 42.755 0.890 ;
        RECT 44.770 0.710 44.930 0.890 ;
        RECT 50.535 0.710 50.695 0.890 ;
        RECT 52.710 0.710 52.870 0.890 ;
        RECT 42.545 0.890 44.980 1.050 ;
        RECT 50.485 0.890 52.920 1.050 ;
        RECT 2.095 1.260 3.885 1.470 ;
        RECT 50.535 1.050 50.695 2.130 ;
        RECT 45.240 2.130 48.695 2.340 ;
        RECT 50.485 2.130 52.085 2.340 ;
        RECT 42.595 1.050 42.755 2.460 ;
        RECT 42.545 2.460 44.700 2.670 ;
        RECT 50.535 2.340 50.695 2.730 ;
        RECT 45.290 2.340 45.450 2.785 ;
        RECT 48.485 2.340 48.645 2.785 ;
      LAYER Via1 ;
        RECT 2.145 1.270 2.335 1.460 ;
        RECT 45.290 2.140 45.480 2.330 ;
        RECT 51.845 2.140 52.035 2.330 ;
        RECT 44.460 2.470 44.650 2.660 ;
      LAYER Metal2 ;
        RECT 2.140 1.165 2.340 1.885 ;
        RECT 45.285 1.540 45.485 2.380 ;
        RECT 51.840 1.540 52.040 2.380 ;
        RECT 44.455 1.540 44.655 2.710 ;
      LAYER Via2 ;
        RECT 2.145 1.590 2.335 1.780 ;
        RECT 44.460 1.590 44.650 1.780 ;
        RECT 45.290 1.590 45.480 1.780 ;
        RECT 51.845 1.590 52.035 1.780 ;
      LAYER Metal3 ;
        RECT 2.095 1.585 52.085 1.785 ;
    END
  END GATE_N
  PIN DATA_IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.135 1.010 19.565 1.220 ;
        RECT 46.140 1.010 49.460 1.220 ;
        RECT 5.300 1.650 6.580 1.860 ;
        RECT 31.490 1.650 33.790 1.860 ;
        RECT 51.385 1.650 52.155 1.860 ;
        RECT 23.505 1.675 26.825 1.885 ;
        RECT 14.255 2.040 14.685 2.250 ;
      LAYER Via1 ;
        RECT 19.185 1.020 19.375 1.210 ;
        RECT 46.190 1.020 46.380 1.210 ;
        RECT 5.350 1.660 5.540 1.850 ;
        RECT 31.540 1.660 31.730 1.850 ;
        RECT 51.435 1.660 51.625 1.850 ;
        RECT 23.555 1.685 23.745 1.875 ;
        RECT 14.305 2.050 14.495 2.240 ;
      LAYER Metal2 ;
        RECT 5.345 1.610 5.545 2.650 ;
        RECT 19.180 0.970 19.380 2.650 ;
        RECT 23.550 1.635 23.750 2.650 ;
        RECT 31.535 1.610 31.735 2.650 ;
        RECT 46.185 0.970 46.385 2.650 ;
        RECT 51.430 1.610 51.630 2.650 ;
        RECT 14.300 1.965 14.500 2.685 ;
      LAYER Via2 ;
        RECT 5.350 2.410 5.540 2.600 ;
        RECT 14.305 2.410 14.495 2.600 ;
        RECT 19.185 2.410 19.375 2.600 ;
        RECT 23.555 2.410 23.745 2.600 ;
        RECT 31.540 2.410 31.730 2.600 ;
        RECT 46.190 2.410 46.380 2.600 ;
        RECT 51.435 2.410 51.625 2.600 ;
      LAYER Metal3 ;
        RECT 5.300 2.405 51.675 2.605 ;
    END
  END DATA_IN
  PIN GLOBAL_EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.695 1.260 35.665 1.470 ;
        RECT 37.700 1.650 38.475 1.860 ;
        RECT 54.080 1.650 54.795 1.860 ;
      LAYER Via1 ;
        RECT 34.745 1.270 34.935 1.460 ;
        RECT 38.235 1.660 38.425 1.850 ;
        RECT 54.555 1.660 54.745 1.850 ;
      LAYER Metal2 ;
        RECT 34.740 1.220 34.940 2.240 ;
        RECT 38.230 1.565 38.430 2.285 ;
        RECT 54.550 1.565 54.750 2.285 ;
      LAYER Via2 ;
        RECT 34.745 2.000 34.935 2.190 ;
        RECT 38.235 2.000 38.425 2.190 ;
        RECT 54.555 2.000 54.745 2.190 ;
      LAYER Metal3 ;
        RECT 34.695 1.995 54.795 2.195 ;
    END
  END GLOBAL_EN
  PIN ODT_EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 41.770 1.260 42.200 1.470 ;
        RECT 40.195 1.650 40.945 1.860 ;
        RECT 56.165 1.650 56.595 1.860 ;
      LAYER Via1 ;
        RECT 41.820 1.270 42.010 1.460 ;
        RECT 40.245 1.660 40.435 1.850 ;
        RECT 56.215 1.660 56.405 1.850 ;
      LAYER Metal2 ;
        RECT 41.815 0.960 42.015 1.680 ;
        RECT 40.240 1.130 40.440 1.900 ;
        RECT 56.210 1.130 56.410 1.900 ;
      LAYER Via2 ;
        RECT 40.245 1.180 40.435 1.370 ;
        RECT 41.820 1.180 42.010 1.370 ;
        RECT 56.215 1.180 56.405 1.370 ;
      LAYER Metal3 ;
        RECT 40.195 1.175 56.455 1.375 ;
    END
  END ODT_EN
  PIN BIT_CAL_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 37.190 1.260 38.065 1.470 ;
        RECT 39.685 1.260 40.115 1.470 ;
      LAYER Via1 ;
        RECT 37.240 1.270 37.430 1.460 ;
        RECT 39.735 1.270 39.925 1.460 ;
      LAYER Metal2 ;
        RECT 37.235 0.720 37.435 1.510 ;
        RECT 39.730 0.720 39.930 1.510 ;
      LAYER Via2 ;
        RECT 37.240 0.770 37.430 0.960 ;
        RECT 39.735 0.770 39.925 0.960 ;
      LAYER Metal3 ;
        RECT 37.190 0.765 39.975 0.965 ;
    END
  END BIT_CAL_P
  PIN BIT_CAL_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.570 1.260 54.385 1.470 ;
        RECT 55.655 1.260 56.085 1.470 ;
      LAYER Via1 ;
        RECT 53.620 1.270 53.810 1.460 ;
        RECT 55.705 1.270 55.895 1.460 ;
      LAYER Metal2 ;
        RECT 53.570 0.355 53.860 0.555 ;
        RECT 55.655 0.355 55.945 0.555 ;
        RECT 53.615 0.555 53.815 1.510 ;
        RECT 55.700 0.555 55.900 1.510 ;
      LAYER Via2 ;
        RECT 53.620 0.360 53.810 0.550 ;
        RECT 55.705 0.360 55.895 0.550 ;
      LAYER Metal3 ;
        RECT 53.570 0.355 55.945 0.555 ;
    END
  END BIT_CAL_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 2.520 1.035 3.560 ;
        RECT 2.860 2.575 3.120 3.560 ;
        RECT 5.045 2.850 5.305 3.560 ;
        RECT 5.555 2.850 5.815 3.560 ;
        RECT 7.605 2.190 7.865 3.560 ;
        RECT 8.985 2.190 9.245 3.560 ;
        RECT 10.365 2.190 10.625 3.560 ;
        RECT 16.185 2.620 16.445 3.560 ;
        RECT 17.205 2.620 17.465 3.560 ;
        RECT 19.390 2.550 19.650 3.560 ;
        RECT 21.065 2.520 21.325 3.560 ;
        RECT 28.495 2.520 28.755 3.560 ;
        RECT 29.660 2.520 29.920 3.560 ;
        RECT 31.745 2.675 32.005 3.560 ;
        RECT 33.785 2.675 34.045 3.560 ;
        RECT 34.950 2.520 35.210 3.560 ;
        RECT 37.445 2.520 37.705 3.560 ;
        RECT 39.940 2.520 40.200 3.560 ;
        RECT 42.025 2.520 42.285 3.560 ;
        RECT 46.905 2.575 47.165 3.560 ;
        RECT 49.965 2.575 50.225 3.560 ;
        RECT 51.130 2.520 51.390 3.560 ;
        RECT 53.825 2.520 54.085 3.560 ;
        RECT 55.910 2.520 56.170 3.560 ;
        RECT 0.000 3.560 57.120 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 57.120 0.220 ;
        RECT 0.825 0.220 0.985 0.550 ;
        RECT 2.400 0.220 2.560 0.550 ;
        RECT 3.420 0.220 3.580 0.550 ;
        RECT 5.605 0.220 5.765 0.550 ;
        RECT 10.415 0.220 10.575 0.550 ;
        RECT 11.395 0.220 11.555 0.550 ;
        RECT 12.375 0.220 12.535 0.550 ;
        RECT 13.540 0.220 13.700 0.550 ;
        RECT 16.745 0.220 16.905 0.550 ;
        RECT 24.320 0.220 24.480 0.550 ;
        RECT 27.380 0.220 27.540 0.550 ;
        RECT 28.545 0.220 28.705 0.550 ;
        RECT 29.710 0.220 29.870 0.550 ;
        RECT 31.285 0.220 31.445 0.550 ;
        RECT 35.510 0.220 35.670 0.550 ;
        RECT 38.005 0.220 38.165 0.550 ;
        RECT 40.500 0.220 40.660 0.550 ;
        RECT 42.075 0.220 42.235 0.550 ;
        RECT 43.750 0.220 43.910 0.550 ;
        RECT 51.690 0.220 51.850 0.550 ;
        RECT 54.385 0.220 54.545 0.550 ;
        RECT 56.470 0.220 56.630 0.550 ;
        RECT 0.775 0.550 1.035 0.710 ;
        RECT 2.350 0.550 2.610 0.710 ;
        RECT 3.370 0.550 3.630 0.710 ;
        RECT 5.555 0.550 5.815 0.710 ;
        RECT 10.365 0.550 10.625 0.710 ;
        RECT 11.345 0.550 11.605 0.710 ;
        RECT 12.325 0.550 12.585 0.710 ;
        RECT 13.490 0.550 13.750 0.710 ;
        RECT 16.695 0.550 16.955 0.710 ;
        RECT 24.270 0.550 24.530 0.710 ;
        RECT 27.330 0.550 27.590 0.710 ;
        RECT 28.495 0.550 28.755 0.710 ;
        RECT 29.660 0.550 29.920 0.710 ;
        RECT 31.235 0.550 31.495 0.710 ;
        RECT 35.460 0.550 35.720 0.710 ;
        RECT 37.955 0.550 38.215 0.710 ;
        RECT 40.450 0.550 40.710 0.710 ;
        RECT 42.025 0.550 42.285 0.710 ;
        RECT 43.700 0.550 43.960 0.710 ;
        RECT 51.640 0.550 51.900 0.710 ;
        RECT 54.335 0.550 54.595 0.710 ;
        RECT 56.420 0.550 56.680 0.710 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.130 0.550 0.390 0.710 ;
        RECT 1.705 0.550 1.965 0.710 ;
        RECT 2.860 0.550 3.120 0.710 ;
        RECT 3.880 0.550 4.140 0.710 ;
        RECT 4.400 0.550 4.660 0.710 ;
        RECT 12.845 0.550 13.105 0.710 ;
        RECT 15.020 0.550 15.280 0.710 ;
        RECT 27.850 0.550 28.110 0.710 ;
        RECT 29.015 0.550 29.275 0.710 ;
        RECT 34.305 0.550 34.565 0.710 ;
        RECT 36.800 0.550 37.060 0.710 ;
        RECT 39.295 0.550 39.555 0.710 ;
        RECT 41.380 0.550 41.640 0.710 ;
        RECT 53.180 0.550 53.440 0.710 ;
        RECT 55.265 0.550 55.525 0.710 ;
        RECT 18.625 0.620 19.055 0.830 ;
        RECT 20.300 0.620 22.090 0.830 ;
        RECT 45.630 0.620 48.950 0.830 ;
        RECT 0.180 0.710 0.340 0.890 ;
        RECT 1.755 0.710 1.915 0.890 ;
        RECT 2.910 0.710 3.070 0.890 ;
        RECT 3.930 0.710 4.090 0.890 ;
        RECT 4.450 0.710 4.610 0.890 ;
        RECT 12.895 0.710 13.055 0.890 ;
        RECT 15.070 0.710 15.230 0.890 ;
        RECT 27.900 0.710 28.060 0.890 ;
        RECT 29.065 0.710 29.225 0.890 ;
        RECT 34.355 0.710 34.515 0.890 ;
        RECT 36.850 0.710 37.010 0.890 ;
        RECT 39.345 0.710 39.505 0.890 ;
        RECT 41.430 0.710 41.590 0.890 ;
        RECT 53.230 0.710 53.390 0.890 ;
        RECT 55.315 0.710 55.475 0.890 ;
        RECT 0.130 0.890 0.390 1.050 ;
        RECT 1.705 0.890 4.140 1.050 ;
        RECT 4.400 0.890 4.660 1.050 ;
        RECT 12.845 0.890 15.280 1.050 ;
        RECT 27.850 0.890 28.110 1.050 ;
        RECT 29.015 0.890 29.275 1.050 ;
        RECT 34.305 0.890 34.565 1.050 ;
        RECT 36.800 0.890 37.060 1.050 ;
        RECT 39.295 0.890 39.555 1.050 ;
        RECT 41.380 0.890 41.640 1.050 ;
        RECT 53.180 0.890 53.440 1.050 ;
        RECT 55.265 0.890 55.525 1.050 ;
        RECT 15.540 1.050 15.800 1.210 ;
        RECT 20.810 1.010 21.240 1.220 ;
        RECT 8.295 1.120 9.935 1.330 ;
        RECT 0.520 1.260 0.950 1.470 ;
        RECT 4.790 1.260 5.220 1.470 ;
        RECT 13.235 1.260 13.665 1.470 ;
        RECT 28.240 1.260 28.670 1.470 ;
        RECT 29.405 1.260 29.835 1.470 ;
        RECT 30.980 1.260 33.280 1.470 ;
        RECT 42.935 1.260 44.725 1.470 ;
        RECT 50.875 1.260 52.665 1.470 ;
        RECT 22.995 1.285 26.315 1.495 ;
        RECT 21.320 1.400 21.750 1.610 ;
        RECT 46.650 1.400 49.970 1.610 ;
        RECT 10.855 1.510 12.095 1.720 ;
        RECT 2.605 1.650 3.435 1.860 ;
        RECT 13.745 1.650 15.025 1.860 ;
        RECT 35.205 1.650 36.075 1.860 ;
        RECT 43.445 1.650 43.875 1.860 ;
        RECT 16.440 1.810 17.355 2.020 ;
        RECT 0.180 1.050 0.340 2.130 ;
        RECT 1.755 1.050 1.915 2.130 ;
        RECT 27.900 1.050 28.060 2.130 ;
        RECT 29.065 1.050 29.225 2.130 ;
        RECT 34.355 1.050 34.515 2.130 ;
        RECT 36.850 1.050 37.010 2.130 ;
        RECT 39.345 1.050 39.505 2.130 ;
        RECT 41.430 1.050 41.590 2.130 ;
        RECT 53.230 1.050 53.390 2.130 ;
        RECT 55.315 1.050 55.475 2.130 ;
        RECT 15.590 1.210 15.750 2.230 ;
        RECT 5.810 2.040 7.090 2.250 ;
        RECT 43.955 2.040 44.385 2.250 ;
        RECT 24.015 2.065 27.335 2.275 ;
        RECT 0.130 2.130 1.265 2.340 ;
        RECT 1.705 2.130 3.845 2.340 ;
        RECT 18.235 2.130 18.525 2.340 ;
        RECT 27.850 2.130 28.140 2.340 ;
        RECT 29.015 2.130 30.150 2.340 ;
        RECT 34.305 2.130 36.485 2.340 ;
        RECT 36.800 2.130 38.885 2.340 ;
        RECT 39.295 2.130 40.710 2.340 ;
        RECT 41.380 2.130 41.670 2.340 ;
        RECT 53.180 2.130 54.595 2.340 ;
        RECT 55.265 2.130 56.865 2.340 ;
        RECT 15.540 2.230 17.975 2.440 ;
        RECT 4.450 1.050 4.610 2.460 ;
        RECT 12.895 1.050 13.055 2.460 ;
        RECT 4.400 2.460 7.345 2.670 ;
        RECT 12.845 2.460 13.135 2.670 ;
        RECT 0.180 2.340 0.340 2.730 ;
        RECT 27.900 2.340 28.060 2.730 ;
        RECT 29.065 2.340 29.225 2.730 ;
        RECT 34.355 2.340 34.515 2.730 ;
        RECT 35.510 2.340 35.670 2.730 ;
        RECT 36.850 2.340 37.010 2.730 ;
        RECT 38.005 2.340 38.165 2.730 ;
        RECT 39.345 2.340 39.505 2.730 ;
        RECT 40.500 2.340 40.660 2.730 ;
        RECT 41.430 2.340 41.590 2.730 ;
        RECT 53.230 2.340 53.390 2.730 ;
        RECT 54.385 2.340 54.545 2.730 ;
        RECT 55.315 2.340 55.475 2.730 ;
        RECT 56.470 2.340 56.630 2.730 ;
        RECT 18.285 2.340 18.445 2.760 ;
        RECT 1.755 2.340 1.915 2.785 ;
        RECT 15.590 2.440 15.750 2.830 ;
        RECT 16.745 2.440 16.905 2.830 ;
        RECT 17.765 2.440 17.925 2.830 ;
        RECT 4.450 2.670 4.610 3.060 ;
        RECT 7.135 2.670 7.295 3.060 ;
      LAYER Via1 ;
        RECT 18.675 0.630 18.865 0.820 ;
        RECT 20.350 0.630 20.540 0.820 ;
        RECT 45.680 0.630 45.870 0.820 ;
        RECT 20.860 1.020 21.050 1.210 ;
        RECT 8.345 1.130 8.535 1.320 ;
        RECT 0.570 1.270 0.760 1.460 ;
        RECT 4.840 1.270 5.030 1.460 ;
        RECT 13.285 1.270 13.475 1.460 ;
        RECT 28.290 1.270 28.480 1.460 ;
        RECT 29.455 1.270 29.645 1.460 ;
        RECT 31.030 1.270 31.220 1.460 ;
        RECT 42.985 1.270 43.175 1.460 ;
        RECT 50.925 1.270 51.115 1.460 ;
        RECT 23.045 1.295 23.235 1.485 ;
        RECT 21.370 1.410 21.560 1.600 ;
        RECT 46.700 1.410 46.890 1.600 ;
        RECT 10.905 1.520 11.095 1.710 ;
        RECT 3.195 1.660 3.385 1.850 ;
        RECT 13.795 1.660 13.985 1.850 ;
        RECT 35.835 1.660 36.025 1.850 ;
        RECT 43.495 1.660 43.685 1.850 ;
        RECT 17.115 1.820 17.305 2.010 ;
        RECT 6.555 2.050 6.745 2.240 ;
        RECT 44.005 2.050 44.195 2.240 ;
        RECT 24.065 2.075 24.255 2.265 ;
        RECT 1.025 2.140 1.215 2.330 ;
        RECT 3.605 2.140 3.795 2.330 ;
        RECT 18.285 2.140 18.475 2.330 ;
        RECT 27.900 2.140 28.090 2.330 ;
        RECT 29.910 2.140 30.100 2.330 ;
        RECT 36.245 2.140 36.435 2.330 ;
        RECT 38.645 2.140 38.835 2.330 ;
        RECT 39.345 2.140 39.535 2.330 ;
        RECT 41.430 2.140 41.620 2.330 ;
        RECT 53.230 2.140 53.420 2.330 ;
        RECT 56.625 2.140 56.815 2.330 ;
        RECT 17.570 2.240 17.760 2.430 ;
        RECT 4.450 2.470 4.640 2.660 ;
        RECT 12.895 2.470 13.085 2.660 ;
      LAYER Metal2 ;
        RECT 0.975 0.355 1.265 0.555 ;
        RECT 4.790 0.355 5.080 0.555 ;
        RECT 13.745 0.355 14.035 0.555 ;
        RECT 17.520 0.355 17.810 0.555 ;
        RECT 43.955 0.355 44.245 0.555 ;
        RECT 45.630 0.355 45.920 0.555 ;
        RECT 45.675 0.555 45.875 1.075 ;
        RECT 18.670 0.435 18.870 1.155 ;
        RECT 0.565 0.720 0.765 1.510 ;
        RECT 4.835 0.555 5.035 1.510 ;
        RECT 13.280 0.720 13.480 1.510 ;
        RECT 42.980 0.720 43.180 1.510 ;
        RECT 50.920 0.720 51.120 1.510 ;
        RECT 28.285 0.960 28.485 1.680 ;
        RECT 23.040 0.970 23.240 1.690 ;
        RECT 21.365 1.030 21.565 1.750 ;
        RECT 13.790 0.555 13.990 1.900 ;
        RECT 10.900 1.470 11.100 2.240 ;
        RECT 3.190 1.565 3.390 2.285 ;
        RECT 6.550 0.720 6.750 2.290 ;
        RECT 44.000 0.555 44.200 2.290 ;
        RECT 1.020 0.555 1.220 2.380 ;
        RECT 3.600 1.130 3.800 2.380 ;
        RECT 36.240 0.720 36.440 2.380 ;
        RECT 38.640 1.130 38.840 2.380 ;
        RECT 56.620 0.720 56.820 2.380 ;
        RECT 17.565 0.555 17.765 2.480 ;
        RECT 4.445 1.950 4.645 2.710 ;
        RECT 8.340 1.080 8.540 3.060 ;
        RECT 17.110 1.770 17.310 3.060 ;
        RECT 18.280 2.090 18.480 3.060 ;
        RECT 20.345 0.580 20.545 3.060 ;
        RECT 29.905 2.090 30.105 3.060 ;
        RECT 31.025 1.220 31.225 3.060 ;
        RECT 35.830 1.610 36.030 3.060 ;
        RECT 41.425 2.090 41.625 3.060 ;
        RECT 43.490 1.610 43.690 3.060 ;
        RECT 46.695 1.360 46.895 3.060 ;
        RECT 53.225 2.090 53.425 3.060 ;
        RECT 12.890 2.380 13.090 3.100 ;
        RECT 20.855 0.970 21.055 3.225 ;
        RECT 24.060 2.025 24.260 3.225 ;
        RECT 27.895 2.090 28.095 3.225 ;
        RECT 29.450 1.220 29.650 3.225 ;
        RECT 39.340 2.090 39.540 3.225 ;
        RECT 20.810 3.225 21.100 3.425 ;
        RECT 24.015 3.225 24.305 3.425 ;
        RECT 27.850 3.225 28.140 3.425 ;
        RECT 29.405 3.225 29.695 3.425 ;
        RECT 39.295 3.225 39.585 3.425 ;
      LAYER Via2 ;
        RECT 1.025 0.360 1.215 0.550 ;
        RECT 4.840 0.360 5.030 0.550 ;
        RECT 13.795 0.360 13.985 0.550 ;
        RECT 17.570 0.360 17.760 0.550 ;
        RECT 44.005 0.360 44.195 0.550 ;
        RECT 45.680 0.360 45.870 0.550 ;
        RECT 0.570 0.770 0.760 0.960 ;
        RECT 6.555 0.770 6.745 0.960 ;
        RECT 13.285 0.770 13.475 0.960 ;
        RECT 18.675 0.770 18.865 0.960 ;
        RECT 36.245 0.770 36.435 0.960 ;
        RECT 42.985 0.770 43.175 0.960 ;
        RECT 50.925 0.770 51.115 0.960 ;
        RECT 56.625 0.770 56.815 0.960 ;
        RECT 3.605 1.180 3.795 1.370 ;
        RECT 21.370 1.180 21.560 1.370 ;
        RECT 23.045 1.180 23.235 1.370 ;
        RECT 28.290 1.180 28.480 1.370 ;
        RECT 38.645 1.180 38.835 1.370 ;
        RECT 3.195 2.000 3.385 2.190 ;
        RECT 4.450 2.000 4.640 2.190 ;
        RECT 10.905 2.000 11.095 2.190 ;
        RECT 8.345 2.820 8.535 3.010 ;
        RECT 12.895 2.820 13.085 3.010 ;
        RECT 17.115 2.820 17.305 3.010 ;
        RECT 18.285 2.820 18.475 3.010 ;
        RECT 20.350 2.820 20.540 3.010 ;
        RECT 29.910 2.820 30.100 3.010 ;
        RECT 31.030 2.820 31.220 3.010 ;
        RECT 35.835 2.820 36.025 3.010 ;
        RECT 41.430 2.820 41.620 3.010 ;
        RECT 43.495 2.820 43.685 3.010 ;
        RECT 46.700 2.820 46.890 3.010 ;
        RECT 53.230 2.820 53.420 3.010 ;
        RECT 20.860 3.230 21.050 3.420 ;
        RECT 24.065 3.230 24.255 3.420 ;
        RECT 27.900 3.230 28.090 3.420 ;
        RECT 29.455 3.230 29.645 3.420 ;
        RECT 39.345 3.230 39.535 3.420 ;
      LAYER Metal3 ;
        RECT 0.975 0.355 14.035 0.555 ;
        RECT 17.520 0.355 45.920 0.555 ;
        RECT 0.520 0.765 36.485 0.965 ;
        RECT 42.935 0.765 56.865 0.965 ;
        RECT 3.555 1.175 23.285 1.375 ;
        RECT 28.240 1.175 38.885 1.375 ;
        RECT 3.145 1.995 11.145 2.195 ;
        RECT 8.295 2.815 18.525 3.015 ;
        RECT 20.300 2.815 31.270 3.015 ;
        RECT 35.785 2.815 41.670 3.015 ;
        RECT 43.445 2.815 53.470 3.015 ;
        RECT 20.810 3.225 28.140 3.425 ;
        RECT 29.405 3.225 39.585 3.425 ;
  END
END ag_pdslice_2

END LIBRARY
