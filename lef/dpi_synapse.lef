# dpi_synapse, written by sadel.dpi.layout (python -m sadel layout)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dpi_synapse
  CLASS BLOCK ;
  FOREIGN dpi_synapse ;
  ORIGIN 0.740 0.140 ;
  SIZE 41.220 BY 27.520 ;
  PIN syn_in
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.740 8.005 -0.440 8.305 ;
    END
  END syn_in
  PIN vw
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.740 6.805 -0.440 7.105 ;
    END
  END vw
  PIN vtau
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 40.180 6.805 40.480 7.105 ;
    END
  END vtau
  PIN vthr
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 40.180 7.405 40.480 7.705 ;
    END
  END vthr
  PIN vext
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.740 7.405 -0.440 7.705 ;
    END
  END vext
  PIN iout
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 40.180 8.005 40.480 8.305 ;
    END
  END iout
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT -0.740 13.705 -0.440 14.005 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT -0.740 2.180 -0.440 2.480 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT -0.555 0.065 19.450 4.115 ;
      RECT -0.410 8.635 38.275 16.315 ;
      RECT -0.410 19.075 28.795 21.400 ;
      RECT 20.480 0.045 35.560 6.475 ;
    LAYER met1 ;
      RECT -0.585 0.035 19.480 1.410 ;
      RECT -0.585 1.410 20.450 1.670 ;
      RECT -0.585 1.670 19.480 2.180 ;
      RECT -0.585 2.480 19.480 4.145 ;
      RECT -0.485 12.340 -0.440 12.610 ;
      RECT -0.440 2.180 19.480 2.480 ;
      RECT -0.440 6.805 5.745 7.105 ;
      RECT -0.440 7.405 10.885 7.705 ;
      RECT -0.440 8.005 17.785 8.305 ;
      RECT -0.440 8.605 38.305 16.345 ;
      RECT -0.440 19.045 28.825 20.105 ;
      RECT -0.440 20.105 29.740 20.365 ;
      RECT -0.440 20.365 28.825 21.430 ;
      RECT 0.820 16.665 28.260 16.925 ;
      RECT 0.825 16.645 28.255 16.665 ;
      RECT 0.825 16.925 28.255 16.945 ;
      RECT 5.745 6.825 5.750 7.085 ;
      RECT 10.885 7.425 10.890 7.685 ;
      RECT 14.720 17.265 27.065 17.525 ;
      RECT 14.725 17.245 27.060 17.265 ;
      RECT 14.725 17.525 27.060 17.545 ;
      RECT 15.785 8.590 16.115 8.605 ;
      RECT 17.785 8.025 17.790 8.285 ;
      RECT 18.585 17.865 18.590 18.125 ;
      RECT 18.590 17.845 28.950 18.145 ;
      RECT 19.760 6.825 19.765 7.085 ;
      RECT 19.765 6.805 40.180 7.105 ;
      RECT 20.390 18.465 21.865 18.725 ;
      RECT 20.395 18.445 21.860 18.465 ;
      RECT 20.395 18.725 21.860 18.745 ;
      RECT 20.450 0.015 35.590 6.505 ;
      RECT 21.455 8.590 21.785 8.605 ;
      RECT 24.575 7.425 24.580 7.685 ;
      RECT 24.580 7.405 40.180 7.705 ;
      RECT 27.855 8.025 29.485 8.285 ;
      RECT 27.860 8.005 29.480 8.025 ;
      RECT 27.860 8.285 29.480 8.305 ;
      RECT 29.740 6.505 30.060 6.525 ;
      RECT 29.740 20.100 30.060 20.370 ;
      RECT 33.125 8.025 33.130 8.285 ;
      RECT 33.130 8.005 40.180 8.305 ;
      RECT 38.305 13.725 38.355 13.985 ;
    LAYER met2 ;
      RECT -0.510 12.335 -0.140 12.615 ;
      RECT -0.485 13.725 0.310 13.985 ;
      RECT 0.825 2.200 1.145 2.460 ;
      RECT 0.825 16.665 1.145 16.925 ;
      RECT 0.835 2.180 1.135 2.200 ;
      RECT 0.835 2.460 1.135 16.665 ;
      RECT 0.835 16.925 1.135 16.945 ;
      RECT 4.250 1.375 4.570 1.695 ;
      RECT 5.425 3.280 5.745 3.540 ;
      RECT 5.425 6.825 5.745 7.085 ;
      RECT 5.435 3.260 5.735 3.280 ;
      RECT 5.435 3.540 5.735 6.825 ;
      RECT 5.435 7.085 5.735 7.105 ;
      RECT 10.565 7.425 10.885 7.685 ;
      RECT 10.565 9.210 10.885 9.470 ;
      RECT 10.575 7.405 10.875 7.425 ;
      RECT 10.575 7.685 10.875 9.210 ;
      RECT 10.575 9.470 10.875 9.490 ;
      RECT 13.520 1.915 13.840 2.235 ;
      RECT 14.725 1.555 15.045 1.815 ;
      RECT 14.725 17.265 15.045 17.525 ;
      RECT 14.735 1.535 15.035 1.555 ;
      RECT 14.735 1.815 15.035 17.265 ;
      RECT 14.735 17.525 15.035 17.545 ;
      RECT 15.025 0.620 21.595 0.880 ;
      RECT 15.790 1.035 16.110 1.355 ;
      RECT 15.790 8.590 16.110 8.850 ;
      RECT 15.800 1.355 16.100 8.590 ;
      RECT 15.800 8.850 16.100 8.870 ;
      RECT 17.465 2.200 17.785 2.460 ;
      RECT 17.465 8.025 17.785 8.285 ;
      RECT 17.475 2.180 17.775 2.200 ;
      RECT 17.475 2.460 17.775 8.025 ;
      RECT 17.475 8.285 17.775 8.305 ;
      RECT 18.590 1.375 18.910 1.695 ;
      RECT 18.590 11.505 18.910 11.825 ;
      RECT 18.590 15.480 18.910 15.740 ;
      RECT 18.590 17.865 18.910 18.125 ;
      RECT 18.590 19.650 18.910 19.910 ;
      RECT 18.600 1.695 18.900 11.505 ;
      RECT 18.600 11.825 18.900 15.480 ;
      RECT 18.600 15.740 18.900 17.865 ;
      RECT 18.600 18.125 18.900 19.650 ;
      RECT 18.600 19.910 18.900 19.930 ;
      RECT 19.765 6.825 20.085 7.085 ;
      RECT 19.765 9.210 20.085 9.470 ;
      RECT 19.775 6.805 20.075 6.825 ;
      RECT 19.775 7.085 20.075 9.210 ;
      RECT 19.775 9.470 20.075 9.490 ;
      RECT 20.395 14.625 20.715 14.945 ;
      RECT 20.395 18.465 20.715 18.725 ;
      RECT 20.395 20.110 20.715 20.430 ;
      RECT 20.405 14.945 20.705 18.465 ;
      RECT 20.405 18.725 20.705 20.110 ;
      RECT 21.020 2.860 35.020 3.180 ;
      RECT 21.460 8.590 21.780 8.850 ;
      RECT 21.470 3.180 21.770 8.590 ;
      RECT 21.470 8.850 21.770 8.870 ;
      RECT 21.540 14.850 21.860 15.110 ;
      RECT 21.540 18.465 21.860 18.725 ;
      RECT 21.540 19.650 21.860 19.910 ;
      RECT 21.550 14.830 21.850 14.850 ;
      RECT 21.550 15.110 21.850 18.465 ;
      RECT 21.550 18.725 21.850 19.650 ;
      RECT 21.550 19.910 21.850 19.930 ;
      RECT 24.440 5.155 31.600 5.475 ;
      RECT 24.580 7.425 24.900 7.685 ;
      RECT 24.590 5.475 24.890 7.425 ;
      RECT 24.590 7.685 24.890 7.705 ;
      RECT 25.665 14.285 25.985 14.605 ;
      RECT 25.665 17.265 25.985 17.525 ;
      RECT 25.665 20.110 25.985 20.430 ;
      RECT 25.675 14.605 25.975 17.265 ;
      RECT 25.675 17.525 25.975 20.110 ;
      RECT 26.720 5.615 29.320 5.935 ;
      RECT 26.740 14.850 27.060 15.110 ;
      RECT 26.740 17.265 27.060 17.525 ;
      RECT 26.740 19.650 27.060 19.910 ;
      RECT 26.750 14.830 27.050 14.850 ;
      RECT 26.750 15.110 27.050 17.265 ;
      RECT 26.750 17.525 27.050 19.650 ;
      RECT 26.750 19.910 27.050 19.930 ;
      RECT 27.860 2.400 28.180 2.720 ;
      RECT 27.860 8.025 28.180 8.285 ;
      RECT 27.860 11.505 28.180 11.825 ;
      RECT 27.870 5.935 28.170 8.025 ;
      RECT 27.870 8.285 28.170 11.505 ;
      RECT 27.935 14.285 28.255 14.605 ;
      RECT 27.935 16.665 28.255 16.925 ;
      RECT 27.935 20.110 28.255 20.430 ;
      RECT 27.945 14.605 28.245 16.665 ;
      RECT 27.945 16.925 28.245 20.110 ;
      RECT 28.605 8.015 28.975 8.295 ;
      RECT 28.605 17.855 28.975 18.135 ;
      RECT 29.160 8.025 29.480 8.285 ;
      RECT 29.160 9.210 29.480 9.470 ;
      RECT 29.170 8.005 29.470 8.025 ;
      RECT 29.170 8.285 29.470 9.210 ;
      RECT 29.170 9.470 29.470 9.490 ;
      RECT 29.715 6.250 30.085 6.530 ;
      RECT 29.715 20.095 30.085 20.375 ;
      RECT 33.130 8.025 33.450 8.285 ;
      RECT 33.130 11.505 33.450 11.825 ;
      RECT 33.140 8.005 33.440 8.025 ;
      RECT 33.140 8.285 33.440 11.505 ;
      RECT 37.555 13.725 38.350 13.985 ;
    LAYER met3 ;
      RECT -0.740 -0.140 40.480 27.380 ;
    LAYER met4 ;
      RECT -0.740 -0.140 40.480 27.380 ;
  END
END dpi_synapse

END LIBRARY
