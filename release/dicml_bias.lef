VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dicml_bias
  CLASS BLOCK ;
  FOREIGN dicml_bias 22.830 0.830 ;
  ORIGIN 0.000 0.000 ;
  SIZE 47.160 BY 47.160 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 28.470 20.670 28.790 20.990 ;
    END
  END IREF
  PIN VBN0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 28.670 1.710 28.990 ;
    END
  END VBN0
  PIN VBN1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 30.170 1.710 30.490 ;
    END
  END VBN1
  PIN VBN2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 31.670 1.710 31.990 ;
    END
  END VBN2
  PIN VBN3
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 33.170 1.710 33.490 ;
    END
  END VBN3
  PIN VBN4
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 34.670 1.710 34.990 ;
    END
  END VBN4
  PIN VBN5
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 36.170 1.710 36.490 ;
    END
  END VBN5
  PIN VBN6
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 37.670 1.710 37.990 ;
    END
  END VBN6
  PIN VBN7
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 1.390 39.170 1.710 39.490 ;
    END
  END VBN7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 30.765 22.670 31.085 22.990 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 7.720 1.170 8.040 1.490 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 46.995 0.495 ;
      RECT 0.165 0.495 0.495 46.665 ;
      RECT 46.665 0.495 46.995 46.995 ;
      RECT 7.750 1.245 7.920 1.345 ;
      RECT 9.530 1.245 9.700 8.510 ;
      RECT 14.220 1.245 14.390 2.510 ;
      RECT 19.645 1.245 19.815 8.510 ;
      RECT 23.205 1.245 23.375 8.510 ;
      RECT 26.765 1.245 26.935 8.510 ;
      RECT 30.325 1.245 30.495 8.510 ;
      RECT 35.190 1.245 35.360 4.010 ;
      RECT 36.960 1.245 37.130 1.305 ;
      RECT 37.740 1.245 37.910 4.010 ;
      RECT 36.960 1.305 37.740 1.635 ;
      RECT 7.750 1.345 9.530 1.675 ;
      RECT 32.465 1.345 32.795 8.915 ;
      RECT 36.960 1.635 37.130 4.010 ;
      RECT 7.750 1.675 7.920 8.510 ;
      RECT 12.440 1.840 12.610 2.915 ;
      RECT 16.000 1.840 16.170 2.915 ;
      RECT 34.410 1.980 34.580 4.415 ;
      RECT 35.970 1.980 36.140 4.415 ;
      RECT 11.310 2.060 11.480 8.915 ;
      RECT 17.865 2.060 18.035 8.915 ;
      RECT 21.425 2.060 21.595 9.415 ;
      RECT 24.985 2.060 25.155 8.915 ;
      RECT 28.545 2.060 28.715 9.415 ;
      RECT 32.105 2.060 32.275 8.915 ;
      RECT 15.030 2.725 15.360 3.055 ;
      RECT 33.890 4.145 34.220 4.915 ;
      RECT 10.340 8.700 10.670 9.030 ;
      RECT 17.345 8.745 17.675 9.225 ;
      RECT 1.280 11.165 44.380 11.495 ;
      RECT 1.465 11.925 10.245 12.255 ;
      RECT 10.245 11.925 10.415 19.510 ;
      RECT 42.745 11.935 44.195 12.265 ;
      RECT 27.805 12.245 27.975 19.510 ;
      RECT 29.235 12.245 29.405 20.510 ;
      RECT 31.585 12.245 31.755 20.510 ;
      RECT 35.215 12.245 35.385 16.510 ;
      RECT 38.065 12.245 38.235 18.510 ;
      RECT 40.475 12.245 40.645 18.510 ;
      RECT 1.465 12.255 1.635 19.510 ;
      RECT 42.745 12.265 42.915 18.510 ;
      RECT 44.025 12.265 44.195 18.510 ;
      RECT 30.015 12.700 30.185 20.915 ;
      RECT 32.365 12.700 32.535 20.915 ;
      RECT 19.025 12.720 19.195 19.915 ;
      RECT 39.345 12.740 39.515 18.915 ;
      RECT 41.755 12.740 41.925 18.915 ;
      RECT 33.935 12.780 34.105 16.915 ;
      RECT 36.495 12.780 36.665 16.915 ;
      RECT 33.415 16.795 33.745 17.415 ;
      RECT 36.855 16.795 37.185 17.415 ;
      RECT 38.625 18.775 38.955 19.415 ;
      RECT 41.035 18.775 41.365 19.415 ;
      RECT 23.335 19.745 23.665 20.095 ;
      RECT 28.715 20.745 29.045 21.085 ;
      RECT 31.065 20.745 31.395 21.085 ;
      RECT 14.500 22.485 16.660 23.175 ;
      RECT 27.800 22.485 29.960 23.175 ;
      RECT 30.730 22.485 32.890 23.175 ;
      RECT 36.580 22.485 38.740 23.175 ;
      RECT 1.960 23.985 4.120 24.675 ;
      RECT 30.150 23.985 32.310 24.675 ;
      RECT 33.080 23.985 35.240 24.675 ;
      RECT 38.930 23.985 41.090 24.675 ;
      RECT 1.355 25.655 3.515 26.005 ;
      RECT 43.355 25.655 45.515 26.005 ;
      RECT 1.355 27.155 3.515 27.505 ;
      RECT 43.355 27.155 45.515 27.505 ;
      RECT 1.355 28.655 3.515 29.005 ;
      RECT 43.355 28.655 45.515 29.005 ;
      RECT 1.355 30.155 3.515 30.505 ;
      RECT 43.355 30.155 45.515 30.505 ;
      RECT 1.355 31.655 3.515 32.005 ;
      RECT 43.355 31.655 45.515 32.005 ;
      RECT 1.355 33.155 3.515 33.505 ;
      RECT 43.355 33.155 45.515 33.505 ;
      RECT 1.355 34.655 3.515 35.005 ;
      RECT 43.355 34.655 45.515 35.005 ;
      RECT 1.355 36.155 3.515 36.505 ;
      RECT 43.355 36.155 45.515 36.505 ;
      RECT 1.355 37.655 3.515 38.005 ;
      RECT 43.355 37.655 45.515 38.005 ;
      RECT 1.355 39.155 3.515 39.505 ;
      RECT 43.355 39.155 45.515 39.505 ;
      RECT 13.665 41.165 31.995 41.495 ;
      RECT 13.665 41.495 13.995 45.665 ;
      RECT 31.665 41.495 31.995 45.995 ;
      RECT 14.875 41.745 15.045 41.805 ;
      RECT 16.155 41.745 16.325 44.510 ;
      RECT 18.925 41.745 19.095 44.510 ;
      RECT 21.695 41.745 21.865 44.510 ;
      RECT 24.950 41.745 25.120 43.510 ;
      RECT 27.705 41.745 27.875 43.510 ;
      RECT 29.835 41.745 30.005 41.815 ;
      RECT 30.615 41.745 30.785 43.510 ;
      RECT 14.875 41.805 16.155 42.135 ;
      RECT 29.835 41.815 30.615 42.145 ;
      RECT 14.875 42.135 15.045 44.510 ;
      RECT 29.835 42.145 30.005 43.510 ;
      RECT 17.435 42.480 17.605 44.915 ;
      RECT 20.205 42.480 20.375 44.915 ;
      RECT 22.975 42.480 23.145 44.915 ;
      RECT 25.730 42.500 25.900 43.915 ;
      RECT 28.485 42.500 28.655 43.915 ;
      RECT 24.385 43.680 24.715 44.010 ;
      RECT 27.140 43.680 27.470 44.010 ;
      RECT 16.715 44.700 17.045 45.415 ;
      RECT 19.485 44.700 19.815 45.415 ;
      RECT 22.255 44.700 22.585 45.415 ;
      RECT 13.665 45.665 31.665 45.995 ;
      RECT 0.165 46.665 46.665 46.995 ;
    LAYER met1 ;
      RECT 0.170 0.170 46.990 0.490 ;
      RECT 0.170 0.490 0.490 11.260 ;
      RECT 8.260 0.490 8.400 1.170 ;
      RECT 14.260 0.490 14.400 1.170 ;
      RECT 19.760 0.490 19.900 1.170 ;
      RECT 35.260 0.490 35.400 1.170 ;
      RECT 46.670 0.490 46.990 46.990 ;
      RECT 8.040 1.170 9.730 1.490 ;
      RECT 13.895 1.170 14.715 1.490 ;
      RECT 19.615 1.170 30.525 1.490 ;
      RECT 34.865 1.170 35.990 1.260 ;
      RECT 36.670 1.170 37.940 1.490 ;
      RECT 34.865 1.260 36.670 1.400 ;
      RECT 34.865 1.400 35.990 1.490 ;
      RECT 12.115 2.670 12.935 2.990 ;
      RECT 14.490 2.670 15.310 2.990 ;
      RECT 15.675 2.670 16.495 2.760 ;
      RECT 28.670 2.670 28.990 2.990 ;
      RECT 15.675 2.760 28.670 2.900 ;
      RECT 15.675 2.900 16.495 2.990 ;
      RECT 34.085 4.170 34.905 4.490 ;
      RECT 35.645 4.170 36.490 4.260 ;
      RECT 40.170 4.170 40.490 4.490 ;
      RECT 35.645 4.260 40.170 4.400 ;
      RECT 35.645 4.400 36.490 4.490 ;
      RECT 33.645 4.670 34.465 4.990 ;
      RECT 33.760 4.990 33.900 5.260 ;
      RECT 39.170 5.170 39.490 5.490 ;
      RECT 33.760 5.260 39.170 5.400 ;
      RECT 9.800 8.670 10.620 8.990 ;
      RECT 10.985 8.670 11.990 8.760 ;
      RECT 14.670 8.670 14.990 8.760 ;
      RECT 16.670 8.670 17.625 8.990 ;
      RECT 17.835 8.670 32.305 8.990 ;
      RECT 32.515 8.670 33.490 8.760 ;
      RECT 41.670 8.670 41.990 8.990 ;
      RECT 10.985 8.760 16.670 8.900 ;
      RECT 32.515 8.760 41.670 8.900 ;
      RECT 10.985 8.900 11.990 8.990 ;
      RECT 14.670 8.900 14.990 8.990 ;
      RECT 32.515 8.900 33.490 8.990 ;
      RECT 10.260 8.990 10.400 9.260 ;
      RECT 11.260 8.990 11.400 9.400 ;
      RECT 3.670 9.170 3.990 9.260 ;
      RECT 21.395 9.170 28.745 9.490 ;
      RECT 3.670 9.260 3.990 9.490 ;
      RECT 3.990 9.260 11.260 9.400 ;
      RECT 28.260 9.490 28.400 9.760 ;
      RECT 31.670 9.670 31.990 9.990 ;
      RECT 28.260 9.760 31.670 9.900 ;
      RECT 12.170 10.170 12.490 10.260 ;
      RECT 33.170 10.170 33.490 10.490 ;
      RECT 34.170 10.170 34.490 10.260 ;
      RECT 38.170 10.170 38.490 10.490 ;
      RECT 12.170 10.260 33.170 10.400 ;
      RECT 34.170 10.260 38.170 10.400 ;
      RECT 12.170 10.400 12.490 10.490 ;
      RECT 34.170 10.400 34.490 10.490 ;
      RECT 1.170 11.170 44.380 11.490 ;
      RECT 0.170 11.260 1.170 11.400 ;
      RECT 0.170 11.400 0.490 12.260 ;
      RECT 1.170 12.170 28.005 12.490 ;
      RECT 28.910 12.170 29.990 12.490 ;
      RECT 31.260 12.170 32.080 12.490 ;
      RECT 33.170 12.170 33.490 12.260 ;
      RECT 34.670 12.170 35.710 12.490 ;
      RECT 37.740 12.170 38.560 12.490 ;
      RECT 40.150 12.170 40.970 12.490 ;
      RECT 42.715 12.170 44.490 12.260 ;
      RECT 0.170 12.260 1.170 12.400 ;
      RECT 33.170 12.260 34.670 12.400 ;
      RECT 42.715 12.260 46.670 12.400 ;
      RECT 0.170 12.400 0.490 46.670 ;
      RECT 33.170 12.400 33.490 12.490 ;
      RECT 42.715 12.400 44.490 12.490 ;
      RECT 33.610 16.670 34.490 16.990 ;
      RECT 35.670 16.670 35.990 16.760 ;
      RECT 36.170 16.670 36.990 16.990 ;
      RECT 35.670 16.760 36.170 16.900 ;
      RECT 35.670 16.900 35.990 16.990 ;
      RECT 33.170 17.170 33.990 17.490 ;
      RECT 36.610 17.170 37.430 17.490 ;
      RECT 39.020 18.670 39.840 18.990 ;
      RECT 41.430 18.670 42.250 18.990 ;
      RECT 27.670 19.170 27.990 19.260 ;
      RECT 38.170 19.170 39.490 19.260 ;
      RECT 40.670 19.170 41.610 19.490 ;
      RECT 27.670 19.260 40.670 19.400 ;
      RECT 27.670 19.400 27.990 19.490 ;
      RECT 38.170 19.400 39.490 19.490 ;
      RECT 18.700 19.670 19.520 19.990 ;
      RECT 23.090 19.670 23.910 19.990 ;
      RECT 33.170 20.170 33.490 20.260 ;
      RECT 39.170 20.170 39.490 20.490 ;
      RECT 33.170 20.260 39.170 20.400 ;
      RECT 33.170 20.400 33.490 20.490 ;
      RECT 17.170 20.670 17.490 20.760 ;
      RECT 27.670 20.670 27.990 20.990 ;
      RECT 28.790 20.670 29.290 20.990 ;
      RECT 29.690 20.670 30.510 20.990 ;
      RECT 30.820 20.670 31.640 20.990 ;
      RECT 32.040 20.670 32.990 20.760 ;
      RECT 33.170 20.670 33.490 20.990 ;
      RECT 17.170 20.760 27.670 20.900 ;
      RECT 32.040 20.760 33.170 20.900 ;
      RECT 17.170 20.900 17.490 20.990 ;
      RECT 32.040 20.900 32.990 20.990 ;
      RECT 30.260 20.990 30.400 21.260 ;
      RECT 36.670 21.170 36.990 21.490 ;
      RECT 30.260 21.260 36.670 21.400 ;
      RECT 14.535 22.535 16.625 23.125 ;
      RECT 27.835 22.535 29.925 23.125 ;
      RECT 30.765 22.535 32.855 22.670 ;
      RECT 36.615 22.535 38.705 23.125 ;
      RECT 31.085 22.670 32.990 22.760 ;
      RECT 33.170 22.670 33.490 22.990 ;
      RECT 31.085 22.760 33.170 22.900 ;
      RECT 31.085 22.900 32.990 22.990 ;
      RECT 30.765 22.990 32.855 23.125 ;
      RECT 1.995 24.035 4.085 24.625 ;
      RECT 30.185 24.035 32.275 24.625 ;
      RECT 33.115 24.035 35.205 24.625 ;
      RECT 38.965 24.035 41.055 24.625 ;
      RECT 16.170 25.170 16.490 25.260 ;
      RECT 31.170 25.170 31.490 25.490 ;
      RECT 41.670 25.170 41.990 25.400 ;
      RECT 16.170 25.260 31.170 25.400 ;
      RECT 41.990 25.260 43.760 25.400 ;
      RECT 43.760 25.260 43.900 25.670 ;
      RECT 16.170 25.400 16.490 25.490 ;
      RECT 41.670 25.400 41.990 25.490 ;
      RECT 1.390 25.670 3.480 25.990 ;
      RECT 43.390 25.670 45.480 25.990 ;
      RECT 2.760 25.990 2.900 26.400 ;
      RECT 2.900 26.260 42.260 26.400 ;
      RECT 42.260 26.260 42.400 26.900 ;
      RECT 42.400 26.760 43.900 26.900 ;
      RECT 43.760 26.900 43.900 27.170 ;
      RECT 1.390 27.170 3.480 27.490 ;
      RECT 43.390 27.170 45.480 27.490 ;
      RECT 2.760 27.490 2.900 27.760 ;
      RECT 23.170 27.670 23.490 27.760 ;
      RECT 2.760 27.760 42.260 27.900 ;
      RECT 42.260 27.760 42.400 28.400 ;
      RECT 23.170 27.900 23.490 27.990 ;
      RECT 42.400 28.260 43.760 28.400 ;
      RECT 43.760 28.260 43.900 28.670 ;
      RECT 1.710 28.670 3.480 28.990 ;
      RECT 43.390 28.670 45.480 28.990 ;
      RECT 1.710 30.170 3.480 30.490 ;
      RECT 43.390 30.170 45.480 30.490 ;
      RECT 1.710 31.670 3.480 31.990 ;
      RECT 43.390 31.670 45.480 31.990 ;
      RECT 1.710 33.170 3.480 33.490 ;
      RECT 43.390 33.170 45.480 33.490 ;
      RECT 23.670 34.170 23.990 34.260 ;
      RECT 29.170 34.170 29.490 34.490 ;
      RECT 23.670 34.260 29.170 34.400 ;
      RECT 23.670 34.400 23.990 34.490 ;
      RECT 1.710 34.670 3.480 34.990 ;
      RECT 43.390 34.670 45.480 34.990 ;
      RECT 25.670 35.670 25.990 35.760 ;
      RECT 38.170 35.670 38.490 35.990 ;
      RECT 25.670 35.760 38.170 35.900 ;
      RECT 25.670 35.900 25.990 35.990 ;
      RECT 1.710 36.170 3.480 36.490 ;
      RECT 43.390 36.170 45.480 36.490 ;
      RECT 29.170 37.170 29.490 37.260 ;
      RECT 41.670 37.170 41.990 37.490 ;
      RECT 29.170 37.260 41.670 37.400 ;
      RECT 29.170 37.400 29.490 37.490 ;
      RECT 1.710 37.670 3.480 37.990 ;
      RECT 43.390 37.670 45.480 37.990 ;
      RECT 17.170 38.670 17.490 38.760 ;
      RECT 24.670 38.670 24.990 38.760 ;
      RECT 34.170 38.670 34.490 38.990 ;
      RECT 17.170 38.760 34.170 38.900 ;
      RECT 17.170 38.900 17.490 38.990 ;
      RECT 24.670 38.900 24.990 38.990 ;
      RECT 1.710 39.170 3.480 39.490 ;
      RECT 43.390 39.170 45.480 39.490 ;
      RECT 20.170 40.170 20.490 40.260 ;
      RECT 27.670 40.170 27.990 40.260 ;
      RECT 35.670 40.170 35.990 40.490 ;
      RECT 20.170 40.260 35.670 40.400 ;
      RECT 20.170 40.400 20.490 40.490 ;
      RECT 27.670 40.400 27.990 40.490 ;
      RECT 13.670 41.170 31.990 41.260 ;
      RECT 33.170 41.170 33.490 41.490 ;
      RECT 13.670 41.260 33.170 41.400 ;
      RECT 13.670 41.400 31.670 41.490 ;
      RECT 31.670 41.400 31.990 45.990 ;
      RECT 13.670 41.490 13.990 45.670 ;
      RECT 15.260 41.490 15.400 41.670 ;
      RECT 18.760 41.490 18.900 41.670 ;
      RECT 21.760 41.490 21.900 41.670 ;
      RECT 30.260 41.490 30.400 41.670 ;
      RECT 14.845 41.670 16.355 41.990 ;
      RECT 18.600 41.670 19.420 41.990 ;
      RECT 21.370 41.670 22.190 41.990 ;
      RECT 24.625 41.670 25.445 41.990 ;
      RECT 27.380 41.670 28.200 41.990 ;
      RECT 29.805 41.670 30.815 41.990 ;
      RECT 23.670 43.670 23.990 43.760 ;
      RECT 24.140 43.670 24.960 43.990 ;
      RECT 25.405 43.670 26.225 43.990 ;
      RECT 26.895 43.670 27.715 43.990 ;
      RECT 28.160 43.670 28.990 43.760 ;
      RECT 29.170 43.670 29.490 43.990 ;
      RECT 23.670 43.760 24.140 43.900 ;
      RECT 28.160 43.760 29.170 43.900 ;
      RECT 23.670 43.900 23.990 43.990 ;
      RECT 28.160 43.900 28.990 43.990 ;
      RECT 27.260 43.990 27.400 44.900 ;
      RECT 17.110 44.670 17.930 44.990 ;
      RECT 19.880 44.670 20.700 44.990 ;
      RECT 21.170 44.670 21.490 44.760 ;
      RECT 22.650 44.670 23.490 44.760 ;
      RECT 23.670 44.670 23.990 44.760 ;
      RECT 21.170 44.760 27.260 44.900 ;
      RECT 21.170 44.900 21.490 44.990 ;
      RECT 22.260 44.900 22.400 45.170 ;
      RECT 22.650 44.900 23.490 44.990 ;
      RECT 23.670 44.900 23.990 44.990 ;
      RECT 16.470 45.170 17.490 45.260 ;
      RECT 19.170 45.170 20.060 45.490 ;
      RECT 22.010 45.170 22.830 45.490 ;
      RECT 16.470 45.260 19.170 45.400 ;
      RECT 16.470 45.400 17.490 45.490 ;
      RECT 13.670 45.670 31.670 45.990 ;
      RECT 0.170 46.670 46.670 46.990 ;
    LAYER met2 ;
      RECT 12.170 2.670 12.490 2.990 ;
      RECT 14.670 2.670 14.990 2.990 ;
      RECT 28.670 2.670 28.990 2.990 ;
      RECT 12.260 2.990 12.400 10.170 ;
      RECT 14.760 2.990 14.900 8.670 ;
      RECT 28.760 2.990 28.900 19.760 ;
      RECT 34.170 4.170 34.490 4.490 ;
      RECT 40.170 4.170 40.490 4.490 ;
      RECT 34.260 4.490 34.400 10.170 ;
      RECT 40.260 4.490 40.400 12.170 ;
      RECT 39.170 5.170 39.490 5.490 ;
      RECT 39.260 5.490 39.400 18.670 ;
      RECT 14.670 8.670 14.990 8.990 ;
      RECT 17.170 8.670 17.490 8.990 ;
      RECT 29.670 8.670 29.990 8.990 ;
      RECT 41.670 8.670 41.990 8.990 ;
      RECT 17.260 8.990 17.400 20.670 ;
      RECT 29.760 8.990 29.900 12.170 ;
      RECT 41.760 8.990 41.900 18.670 ;
      RECT 3.670 9.170 3.990 9.490 ;
      RECT 3.760 9.490 3.900 24.170 ;
      RECT 31.670 9.670 31.990 9.990 ;
      RECT 31.760 9.990 31.900 12.170 ;
      RECT 12.170 10.170 12.490 10.490 ;
      RECT 33.170 10.170 33.490 10.490 ;
      RECT 34.170 10.170 34.490 10.490 ;
      RECT 38.170 10.170 38.490 10.490 ;
      RECT 33.260 10.490 33.400 12.170 ;
      RECT 38.260 10.490 38.400 12.170 ;
      RECT 19.170 12.170 19.490 12.490 ;
      RECT 29.670 12.170 29.990 12.490 ;
      RECT 31.670 12.170 31.990 12.490 ;
      RECT 33.170 12.170 33.490 12.490 ;
      RECT 38.170 12.170 38.490 12.490 ;
      RECT 40.170 12.170 40.490 12.490 ;
      RECT 19.260 12.490 19.400 19.670 ;
      RECT 34.170 16.670 34.490 16.990 ;
      RECT 35.670 16.670 35.990 16.990 ;
      RECT 34.260 16.990 34.400 38.670 ;
      RECT 35.760 16.990 35.900 40.170 ;
      RECT 33.170 17.170 33.490 17.490 ;
      RECT 36.670 17.170 36.990 17.490 ;
      RECT 33.260 17.490 33.400 20.170 ;
      RECT 36.760 17.490 36.900 21.170 ;
      RECT 39.170 18.670 39.490 18.990 ;
      RECT 41.670 18.670 41.990 18.990 ;
      RECT 39.260 18.990 39.400 19.260 ;
      RECT 41.760 18.990 41.900 25.170 ;
      RECT 27.670 19.170 27.990 19.490 ;
      RECT 38.760 19.260 38.900 19.900 ;
      RECT 38.900 19.260 39.400 19.400 ;
      RECT 27.760 19.490 27.900 20.670 ;
      RECT 19.170 19.670 19.490 19.990 ;
      RECT 23.170 19.670 23.490 19.990 ;
      RECT 28.760 19.760 29.260 19.900 ;
      RECT 29.260 19.760 29.400 34.170 ;
      RECT 38.260 19.760 38.760 19.900 ;
      RECT 38.260 19.900 38.400 35.670 ;
      RECT 23.260 19.990 23.400 27.670 ;
      RECT 33.170 20.170 33.490 20.490 ;
      RECT 39.170 20.170 39.490 20.490 ;
      RECT 33.260 20.490 33.400 20.670 ;
      RECT 39.260 20.490 39.400 24.170 ;
      RECT 17.170 20.670 17.490 20.990 ;
      RECT 27.670 20.670 27.990 20.990 ;
      RECT 28.670 20.670 28.990 20.990 ;
      RECT 31.170 20.670 31.490 20.990 ;
      RECT 33.170 20.670 33.490 20.990 ;
      RECT 28.760 20.990 28.900 22.670 ;
      RECT 31.260 20.990 31.400 24.170 ;
      RECT 36.670 21.170 36.990 21.490 ;
      RECT 36.760 21.490 36.900 22.670 ;
      RECT 16.170 22.670 16.490 22.990 ;
      RECT 28.670 22.670 28.990 22.990 ;
      RECT 33.170 22.670 33.490 22.990 ;
      RECT 36.670 22.670 36.990 22.990 ;
      RECT 16.260 22.990 16.400 25.170 ;
      RECT 33.260 22.990 33.400 24.170 ;
      RECT 3.670 24.170 3.990 24.490 ;
      RECT 31.170 24.170 31.490 24.490 ;
      RECT 33.170 24.170 33.490 24.490 ;
      RECT 39.170 24.170 39.490 24.490 ;
      RECT 31.260 24.490 31.400 25.170 ;
      RECT 33.260 24.490 33.400 41.170 ;
      RECT 16.170 25.170 16.490 25.490 ;
      RECT 31.170 25.170 31.490 25.490 ;
      RECT 41.670 25.170 41.990 25.490 ;
      RECT 41.760 25.490 41.900 37.170 ;
      RECT 23.170 27.670 23.490 27.990 ;
      RECT 43.670 28.670 43.990 28.990 ;
      RECT 43.760 28.990 43.900 30.170 ;
      RECT 43.670 30.170 43.990 30.490 ;
      RECT 43.760 30.490 43.900 31.670 ;
      RECT 43.670 31.670 43.990 31.990 ;
      RECT 43.760 31.990 43.900 33.170 ;
      RECT 43.670 33.170 43.990 33.490 ;
      RECT 43.760 33.490 43.900 34.670 ;
      RECT 23.670 34.170 23.990 34.490 ;
      RECT 29.170 34.170 29.490 34.490 ;
      RECT 23.760 34.490 23.900 43.670 ;
      RECT 43.670 34.670 43.990 34.990 ;
      RECT 43.760 34.990 43.900 36.170 ;
      RECT 25.670 35.670 25.990 35.990 ;
      RECT 38.170 35.670 38.490 35.990 ;
      RECT 25.760 35.990 25.900 43.670 ;
      RECT 43.670 36.170 43.990 36.490 ;
      RECT 43.760 36.490 43.900 37.670 ;
      RECT 29.170 37.170 29.490 37.490 ;
      RECT 41.670 37.170 41.990 37.490 ;
      RECT 29.260 37.490 29.400 43.670 ;
      RECT 43.670 37.670 43.990 37.990 ;
      RECT 43.760 37.990 43.900 39.170 ;
      RECT 17.170 38.670 17.490 38.990 ;
      RECT 24.670 38.670 24.990 38.990 ;
      RECT 34.170 38.670 34.490 38.990 ;
      RECT 17.260 38.990 17.400 44.670 ;
      RECT 24.760 38.990 24.900 41.670 ;
      RECT 43.670 39.170 43.990 39.490 ;
      RECT 20.170 40.170 20.490 40.490 ;
      RECT 27.670 40.170 27.990 40.490 ;
      RECT 35.670 40.170 35.990 40.490 ;
      RECT 20.260 40.490 20.400 44.670 ;
      RECT 27.760 40.490 27.900 41.670 ;
      RECT 33.170 41.170 33.490 41.490 ;
      RECT 24.670 41.670 24.990 41.990 ;
      RECT 27.670 41.670 27.990 41.990 ;
      RECT 23.670 43.670 23.990 43.990 ;
      RECT 25.670 43.670 25.990 43.990 ;
      RECT 29.170 43.670 29.490 43.990 ;
      RECT 23.760 43.990 23.900 44.670 ;
      RECT 17.170 44.670 17.490 44.990 ;
      RECT 20.170 44.670 20.490 44.990 ;
      RECT 21.170 44.670 21.490 44.990 ;
      RECT 23.670 44.670 23.990 44.990 ;
      RECT 21.260 44.990 21.400 45.400 ;
      RECT 19.670 45.170 19.990 45.260 ;
      RECT 19.670 45.260 19.990 45.490 ;
      RECT 19.990 45.260 21.260 45.400 ;
  END
END dicml_bias

END LIBRARY
