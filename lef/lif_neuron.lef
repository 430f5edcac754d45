# lif_neuron, written by sadel.neuron.layout (python -m sadel layout)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO lif_neuron
  CLASS BLOCK ;
  FOREIGN lif_neuron ;
  ORIGIN 3.890 3.685 ;
  SIZE 54.515 BY 45.650 ;
  PIN vmem
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.890 16.300 -3.590 16.600 ;
    END
  END vmem
  PIN vout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.960 -3.685 25.260 -3.385 ;
    END
  END vout
  PIN vthr
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.890 24.480 -3.590 24.780 ;
    END
  END vthr
  PIN vpb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.890 25.480 -3.590 25.780 ;
    END
  END vpb
  PIN vpw
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.890 10.155 -3.590 10.455 ;
    END
  END vpw
  PIN vrfr
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.890 9.155 -3.590 9.455 ;
    END
  END vrfr
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT -3.890 26.480 -3.590 26.780 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT -3.890 0.290 -3.590 0.590 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 1.665 6.485 28.745 13.465 ;
      RECT 12.505 20.380 29.425 28.420 ;
    LAYER met1 ;
      RECT 1.585 7.855 1.635 8.115 ;
      RECT 1.635 6.455 28.775 13.495 ;
      RECT 12.460 26.310 12.475 26.950 ;
      RECT 12.475 20.350 29.455 28.450 ;
    LAYER met2 ;
      RECT -3.670 0.590 -3.590 7.835 ;
      RECT -3.670 7.835 1.480 8.135 ;
      RECT -3.590 0.290 -3.370 7.835 ;
      RECT -3.590 9.155 1.480 9.455 ;
      RECT -3.590 10.155 1.480 10.455 ;
      RECT -3.590 16.300 13.055 16.600 ;
      RECT -3.590 24.480 12.175 24.780 ;
      RECT -3.590 25.480 12.175 25.780 ;
      RECT -3.590 26.480 12.175 26.780 ;
      RECT -3.370 0.300 -3.335 0.580 ;
      RECT 1.480 7.825 1.910 8.145 ;
      RECT 1.480 9.145 2.370 9.465 ;
      RECT 1.480 10.145 2.370 10.465 ;
      RECT 2.205 7.825 28.205 8.145 ;
      RECT 2.370 9.175 2.530 9.435 ;
      RECT 2.370 10.175 2.530 10.435 ;
      RECT 10.975 11.295 11.295 11.615 ;
      RECT 12.175 24.470 21.805 24.790 ;
      RECT 12.175 25.470 13.525 25.790 ;
      RECT 12.175 26.310 12.720 26.950 ;
      RECT 13.045 10.755 13.365 13.650 ;
      RECT 13.045 20.050 13.365 24.330 ;
      RECT 13.055 13.650 13.355 20.050 ;
      RECT 13.365 24.010 24.085 24.330 ;
      RECT 13.505 22.660 27.505 22.980 ;
      RECT 13.525 24.945 13.845 25.790 ;
      RECT 14.045 8.145 14.365 13.650 ;
      RECT 14.055 13.650 14.355 17.500 ;
      RECT 14.055 17.500 15.795 17.800 ;
      RECT 15.045 8.285 15.365 13.650 ;
      RECT 15.055 13.650 15.355 17.000 ;
      RECT 15.355 16.700 20.355 17.000 ;
      RECT 15.785 20.050 16.105 22.660 ;
      RECT 15.795 17.500 16.095 20.050 ;
      RECT 15.990 9.575 24.245 9.835 ;
      RECT 16.630 9.990 16.950 13.650 ;
      RECT 16.640 13.650 16.940 16.200 ;
      RECT 16.940 15.900 27.575 16.200 ;
      RECT 16.950 9.990 22.825 10.250 ;
      RECT 17.785 24.930 18.105 26.570 ;
      RECT 18.105 24.930 27.645 25.250 ;
      RECT 20.345 20.050 20.665 22.520 ;
      RECT 20.355 16.700 20.655 20.050 ;
      RECT 21.700 11.295 22.020 11.615 ;
      RECT 22.655 26.250 22.975 26.570 ;
      RECT 23.605 7.030 23.925 7.825 ;
      RECT 23.770 9.835 24.090 13.650 ;
      RECT 23.780 13.650 24.080 15.400 ;
      RECT 24.080 15.100 28.875 15.400 ;
      RECT 24.245 6.300 24.565 7.680 ;
      RECT 24.245 8.315 24.565 9.835 ;
      RECT 24.255 -3.670 24.960 -3.385 ;
      RECT 24.255 -3.385 25.260 -3.370 ;
      RECT 24.255 -3.370 24.555 6.300 ;
      RECT 24.525 25.390 24.845 26.505 ;
      RECT 24.845 25.390 28.105 25.650 ;
      RECT 25.260 -3.660 25.295 -3.380 ;
      RECT 26.395 25.790 26.715 26.505 ;
      RECT 26.715 25.790 28.885 26.045 ;
      RECT 27.565 20.050 27.885 21.210 ;
      RECT 27.575 15.900 27.875 20.050 ;
      RECT 27.645 21.365 27.965 25.250 ;
      RECT 27.885 20.920 28.425 21.210 ;
      RECT 28.105 21.210 28.425 25.650 ;
      RECT 28.565 20.050 28.885 25.790 ;
      RECT 28.575 15.400 28.875 20.050 ;
    LAYER met3 ;
      RECT -3.890 0.275 -3.150 0.605 ;
      RECT -3.890 16.285 -3.150 16.615 ;
      RECT -0.400 0.050 7.060 0.360 ;
      RECT -0.400 0.360 43.160 0.830 ;
      RECT -0.400 8.710 50.620 9.490 ;
      RECT -0.400 17.370 50.620 18.150 ;
      RECT -0.400 26.030 50.620 26.810 ;
      RECT -0.400 34.690 50.620 35.470 ;
      RECT -0.140 -0.140 7.060 0.050 ;
      RECT -0.140 0.830 50.360 7.060 ;
      RECT -0.140 8.520 50.360 8.710 ;
      RECT -0.140 9.490 50.360 15.720 ;
      RECT -0.140 17.180 50.360 17.370 ;
      RECT -0.140 18.150 50.360 24.380 ;
      RECT -0.140 25.840 50.360 26.030 ;
      RECT -0.140 26.810 50.360 33.040 ;
      RECT -0.140 34.500 50.360 34.690 ;
      RECT -0.140 35.470 43.160 41.200 ;
      RECT -0.140 41.200 7.060 41.700 ;
      RECT 0.360 7.060 49.860 8.520 ;
      RECT 0.360 15.720 49.860 17.180 ;
      RECT 0.360 24.380 49.860 25.840 ;
      RECT 0.360 33.040 49.860 34.500 ;
      RECT 8.520 -0.140 15.720 0.360 ;
      RECT 8.520 41.200 15.720 41.700 ;
      RECT 8.710 -0.400 9.490 -0.140 ;
      RECT 8.710 41.700 9.490 41.960 ;
      RECT 17.180 -0.140 24.380 0.360 ;
      RECT 17.180 41.200 24.380 41.700 ;
      RECT 17.370 -0.400 18.150 -0.140 ;
      RECT 17.370 41.700 18.150 41.960 ;
      RECT 24.740 -3.685 25.480 -3.355 ;
      RECT 25.840 -0.140 33.040 0.360 ;
      RECT 25.840 41.200 33.040 41.700 ;
      RECT 26.030 -0.400 26.810 -0.140 ;
      RECT 26.030 41.700 26.810 41.960 ;
      RECT 34.500 -0.140 41.700 0.360 ;
      RECT 34.500 41.200 41.700 41.700 ;
      RECT 34.690 -0.400 35.470 -0.140 ;
      RECT 34.690 41.700 35.470 41.960 ;
      RECT 43.160 -0.140 50.360 0.050 ;
      RECT 43.160 0.050 50.620 0.830 ;
      RECT 43.160 35.470 50.360 41.700 ;
    LAYER met4 ;
      RECT -3.890 0.275 -3.150 0.290 ;
      RECT -3.890 0.290 -0.405 0.590 ;
      RECT -3.890 0.590 -3.150 0.605 ;
      RECT -3.890 16.285 -3.150 16.300 ;
      RECT -3.890 16.300 11.970 16.600 ;
      RECT -3.890 16.600 -3.150 16.615 ;
      RECT -0.405 0.070 0.405 0.810 ;
      RECT -0.405 8.730 0.405 9.470 ;
      RECT -0.405 17.390 0.405 18.130 ;
      RECT -0.405 26.050 0.405 26.790 ;
      RECT -0.405 34.710 0.405 35.450 ;
      RECT 8.730 -0.405 9.470 0.405 ;
      RECT 8.730 41.155 9.470 41.965 ;
      RECT 8.755 11.955 15.485 12.285 ;
      RECT 8.755 20.615 15.485 20.630 ;
      RECT 8.755 20.630 26.075 20.930 ;
      RECT 8.755 20.930 15.485 20.945 ;
      RECT 8.755 29.275 15.485 29.605 ;
      RECT 11.970 12.285 12.270 20.615 ;
      RECT 11.970 20.945 12.270 29.275 ;
      RECT 17.390 -0.405 18.130 0.405 ;
      RECT 17.390 41.155 18.130 41.965 ;
      RECT 17.415 11.955 24.145 11.970 ;
      RECT 17.415 11.970 24.960 12.270 ;
      RECT 17.415 12.270 24.145 12.285 ;
      RECT 17.415 20.615 24.145 20.630 ;
      RECT 17.415 20.930 24.145 20.945 ;
      RECT 17.415 29.275 24.145 29.605 ;
      RECT 20.630 20.945 20.930 29.275 ;
      RECT 24.315 17.390 24.645 17.610 ;
      RECT 24.315 17.610 24.645 18.130 ;
      RECT 24.315 23.430 24.645 23.950 ;
      RECT 24.315 23.950 24.645 24.170 ;
      RECT 24.645 17.610 25.260 17.910 ;
      RECT 24.645 23.650 25.260 23.950 ;
      RECT 24.740 -3.685 25.480 -3.355 ;
      RECT 24.960 -3.355 25.260 17.610 ;
      RECT 24.960 23.950 25.260 25.260 ;
      RECT 25.260 24.960 29.590 25.260 ;
      RECT 26.050 -0.405 26.790 0.405 ;
      RECT 26.050 41.155 26.790 41.965 ;
      RECT 26.075 11.955 32.805 11.970 ;
      RECT 26.075 11.970 34.735 12.270 ;
      RECT 26.075 12.270 32.805 12.285 ;
      RECT 26.075 20.615 32.805 20.945 ;
      RECT 26.075 29.275 32.805 29.605 ;
      RECT 29.290 12.285 29.590 20.615 ;
      RECT 29.290 25.260 29.590 29.275 ;
      RECT 34.710 -0.405 35.450 0.405 ;
      RECT 34.710 41.155 35.450 41.965 ;
      RECT 34.735 11.955 41.465 12.285 ;
      RECT 34.735 20.615 41.465 20.945 ;
      RECT 34.735 29.275 41.465 29.605 ;
      RECT 37.950 12.285 38.250 20.615 ;
      RECT 37.950 20.945 38.250 29.275 ;
      RECT 49.815 0.070 50.625 0.810 ;
      RECT 49.815 8.730 50.625 9.470 ;
      RECT 49.815 17.390 50.625 18.130 ;
      RECT 49.815 26.050 50.625 26.790 ;
      RECT 49.815 34.710 50.625 35.450 ;
  END
END lif_neuron

END LIBRARY
