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
      RECT 1.480 6.300 28.930 13.650 ;
      RECT 12.175 20.050 29.755 28.750 ;
      RECT 13.055 13.650 24.080 20.050 ;
      RECT 24.080 15.100 28.875 20.050 ;
      RECT 24.255 -3.670 24.960 -3.385 ;
      RECT 24.255 -3.385 25.260 -3.370 ;
      RECT 24.255 -3.370 24.555 6.300 ;
      RECT 25.260 -3.660 25.295 -3.380 ;
    LAYER met3 ;
      RECT -3.890 0.275 -3.150 0.605 ;
      RECT -3.890 16.285 -3.150 16.615 ;
      RECT -1.020 -1.020 50.625 41.965 ;
      RECT 24.740 -3.685 25.480 -3.355 ;
    LAYER met4 ;
      RECT -3.890 0.275 -3.150 0.290 ;
      RECT -3.890 0.290 -1.020 0.590 ;
      RECT -3.890 0.590 -3.150 0.605 ;
      RECT -3.890 16.285 -3.150 16.300 ;
      RECT -3.890 16.300 -1.020 16.600 ;
      RECT -3.890 16.600 -3.150 16.615 ;
      RECT -1.020 -1.020 50.625 41.965 ;
      RECT 24.740 -3.685 25.480 -3.355 ;
      RECT 24.960 -3.355 25.260 -1.020 ;
  END
END lif_neuron

END LIBRARY
