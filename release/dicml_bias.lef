VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dicml_bias
  CLASS BLOCK ;
  FOREIGN dicml_bias 3.830 1.830 ;
  ORIGIN 0.000 0.000 ;
  SIZE 54.160 BY 100.660 ;
  SYMMETRY X Y ;
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 8.020 27.670 8.340 27.990 ;
    END
  END IREF
  PIN IB0
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 21.900 95.670 22.220 95.990 ;
    END
  END IB0
  PIN IB1
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 23.930 95.670 24.250 95.990 ;
    END
  END IB1
  PIN IB2
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 25.960 95.670 26.280 95.990 ;
    END
  END IB2
  PIN IB3
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 27.990 95.670 28.310 95.990 ;
    END
  END IB3
  PIN IB4
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 30.020 95.670 30.340 95.990 ;
    END
  END IB4
  PIN IB5
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 32.050 95.670 32.370 95.990 ;
    END
  END IB5
  PIN IB6
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 34.080 95.670 34.400 95.990 ;
    END
  END IB6
  PIN IB7
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 36.110 95.670 36.430 95.990 ;
    END
  END IB7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 9.165 37.170 9.485 37.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 3.985 10.670 4.305 10.990 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 53.995 0.495 ;
      RECT 0.165 0.495 0.495 100.165 ;
      RECT 53.665 0.495 53.995 100.165 ;
      RECT 3.830 2.165 48.280 2.495 ;
      RECT 29.375 3.455 29.545 27.245 ;
      RECT 33.695 3.455 33.865 27.245 ;
      RECT 34.545 3.455 34.715 27.245 ;
      RECT 38.865 3.455 39.035 27.245 ;
      RECT 4.015 11.340 4.185 27.310 ;
      RECT 6.335 11.340 6.505 27.310 ;
      RECT 7.185 11.340 7.355 27.310 ;
      RECT 9.505 11.340 9.675 27.310 ;
      RECT 10.355 11.340 10.525 27.310 ;
      RECT 12.675 11.340 12.845 27.310 ;
      RECT 13.525 11.340 13.695 27.310 ;
      RECT 15.845 11.340 16.015 27.310 ;
      RECT 16.695 11.340 16.865 27.310 ;
      RECT 19.015 11.340 19.185 27.310 ;
      RECT 39.715 19.445 39.885 27.255 ;
      RECT 40.535 19.445 40.705 27.255 ;
      RECT 41.385 19.445 41.555 27.255 ;
      RECT 42.205 19.445 42.375 27.255 ;
      RECT 44.725 21.465 44.895 27.235 ;
      RECT 45.195 21.465 45.365 27.235 ;
      RECT 45.665 21.465 45.835 27.235 ;
      RECT 46.135 21.465 46.305 27.235 ;
      RECT 46.605 21.465 46.775 27.235 ;
      RECT 47.455 21.465 47.625 27.235 ;
      RECT 47.925 21.465 48.095 27.235 ;
      RECT 19.865 23.485 20.035 27.215 ;
      RECT 22.185 23.485 22.355 27.215 ;
      RECT 43.055 24.495 43.225 27.205 ;
      RECT 43.875 24.495 44.045 27.205 ;
      RECT 23.035 25.280 23.205 27.310 ;
      RECT 25.355 25.280 25.525 27.310 ;
      RECT 26.205 25.280 26.375 27.310 ;
      RECT 28.525 25.280 28.695 27.310 ;
      RECT 5.095 27.500 5.425 27.830 ;
      RECT 8.265 27.500 8.595 27.830 ;
      RECT 11.435 27.500 11.765 27.830 ;
      RECT 14.605 27.500 14.935 27.830 ;
      RECT 17.775 27.500 18.105 27.830 ;
      RECT 20.945 27.500 21.275 27.830 ;
      RECT 24.115 27.500 24.445 27.830 ;
      RECT 27.285 27.500 27.615 27.830 ;
      RECT 31.455 27.500 31.785 27.830 ;
      RECT 36.625 27.500 36.955 27.830 ;
      RECT 40.045 27.500 40.375 27.830 ;
      RECT 41.715 27.500 42.045 27.830 ;
      RECT 43.385 27.500 43.715 27.830 ;
      RECT 45.820 27.500 46.150 27.830 ;
      RECT 47.610 27.500 47.940 27.830 ;
      RECT 5.175 27.830 5.345 28.165 ;
      RECT 8.345 27.830 8.515 28.165 ;
      RECT 11.515 27.830 11.685 28.165 ;
      RECT 14.685 27.830 14.855 28.165 ;
      RECT 17.855 27.830 18.025 28.165 ;
      RECT 21.025 27.830 21.195 28.165 ;
      RECT 24.195 27.830 24.365 28.165 ;
      RECT 27.365 27.830 27.535 28.165 ;
      RECT 31.535 27.830 31.705 28.165 ;
      RECT 36.705 27.830 36.875 28.165 ;
      RECT 40.125 27.830 40.295 28.165 ;
      RECT 41.795 27.830 41.965 28.165 ;
      RECT 43.465 27.830 43.635 28.165 ;
      RECT 45.900 27.830 46.070 28.165 ;
      RECT 47.690 27.830 47.860 28.165 ;
      RECT 5.095 28.165 5.425 28.495 ;
      RECT 8.265 28.165 8.595 28.495 ;
      RECT 11.435 28.165 11.765 28.495 ;
      RECT 14.605 28.165 14.935 28.495 ;
      RECT 17.775 28.165 18.105 28.495 ;
      RECT 20.945 28.165 21.275 28.495 ;
      RECT 24.115 28.165 24.445 28.495 ;
      RECT 27.285 28.165 27.615 28.495 ;
      RECT 31.455 28.165 31.785 28.495 ;
      RECT 36.625 28.165 36.955 28.495 ;
      RECT 40.045 28.165 40.375 28.495 ;
      RECT 41.715 28.165 42.045 28.495 ;
      RECT 43.385 28.165 43.715 28.495 ;
      RECT 45.820 28.165 46.150 28.495 ;
      RECT 47.610 28.165 47.940 28.495 ;
      RECT 3.830 30.165 48.280 30.495 ;
      RECT 4.015 31.495 4.185 34.205 ;
      RECT 4.835 31.495 5.005 34.205 ;
      RECT 5.685 31.495 5.855 34.205 ;
      RECT 6.505 31.495 6.675 34.205 ;
      RECT 7.325 31.495 7.495 34.205 ;
      RECT 8.145 31.495 8.315 34.205 ;
      RECT 8.965 31.495 9.135 34.205 ;
      RECT 9.815 33.300 9.985 34.310 ;
      RECT 11.135 33.300 11.305 34.310 ;
      RECT 11.985 33.300 12.155 34.310 ;
      RECT 13.305 33.300 13.475 34.310 ;
      RECT 4.345 34.500 4.675 34.830 ;
      RECT 7.655 34.500 7.985 34.830 ;
      RECT 10.395 34.500 10.725 34.830 ;
      RECT 12.565 34.500 12.895 34.830 ;
      RECT 4.425 34.830 4.595 35.165 ;
      RECT 7.735 34.830 7.905 35.165 ;
      RECT 10.475 34.830 10.645 35.165 ;
      RECT 12.645 34.830 12.815 35.165 ;
      RECT 4.345 35.165 4.675 35.495 ;
      RECT 7.655 35.165 7.985 35.495 ;
      RECT 10.395 35.165 10.725 35.495 ;
      RECT 12.565 35.165 12.895 35.495 ;
      RECT 4.030 36.985 6.190 37.675 ;
      RECT 9.130 36.985 11.290 37.675 ;
      RECT 12.060 36.985 14.220 37.675 ;
      RECT 17.160 36.985 19.320 37.675 ;
      RECT 20.090 36.985 22.250 37.675 ;
      RECT 25.190 36.985 27.350 37.675 ;
      RECT 28.120 36.985 30.280 37.675 ;
      RECT 33.220 36.985 35.380 37.675 ;
      RECT 36.150 36.985 38.310 37.675 ;
      RECT 41.250 36.985 43.410 37.675 ;
      RECT 2.165 39.165 51.995 39.495 ;
      RECT 2.165 39.495 2.495 98.165 ;
      RECT 51.665 39.495 51.995 98.165 ;
      RECT 3.830 41.165 50.000 41.495 ;
      RECT 4.195 42.930 4.365 66.720 ;
      RECT 6.015 42.930 6.185 66.720 ;
      RECT 7.225 42.930 7.395 66.720 ;
      RECT 9.045 42.930 9.215 66.720 ;
      RECT 10.255 42.930 10.425 66.720 ;
      RECT 12.075 42.930 12.245 66.720 ;
      RECT 13.285 42.930 13.455 66.720 ;
      RECT 15.105 42.930 15.275 66.720 ;
      RECT 16.315 42.930 16.485 66.720 ;
      RECT 18.135 42.930 18.305 66.720 ;
      RECT 19.345 42.930 19.515 66.720 ;
      RECT 21.165 42.930 21.335 66.720 ;
      RECT 22.375 42.930 22.545 66.720 ;
      RECT 24.195 42.930 24.365 66.720 ;
      RECT 25.405 42.930 25.575 66.720 ;
      RECT 27.225 42.930 27.395 66.720 ;
      RECT 28.435 42.930 28.605 66.720 ;
      RECT 30.255 42.930 30.425 66.720 ;
      RECT 31.465 42.930 31.635 66.720 ;
      RECT 33.285 42.930 33.455 66.720 ;
      RECT 34.495 42.930 34.665 66.720 ;
      RECT 36.315 42.930 36.485 66.720 ;
      RECT 37.525 42.930 37.695 66.720 ;
      RECT 39.345 42.930 39.515 66.720 ;
      RECT 40.555 42.930 40.725 66.720 ;
      RECT 42.375 42.930 42.545 66.720 ;
      RECT 43.585 42.930 43.755 66.720 ;
      RECT 45.405 42.930 45.575 66.720 ;
      RECT 46.615 50.840 46.785 66.810 ;
      RECT 47.435 50.840 47.605 66.810 ;
      RECT 48.645 50.840 48.815 66.810 ;
      RECT 49.465 50.840 49.635 66.810 ;
      RECT 5.025 67.000 5.355 67.330 ;
      RECT 8.055 67.000 8.385 67.330 ;
      RECT 11.085 67.000 11.415 67.330 ;
      RECT 14.115 67.000 14.445 67.330 ;
      RECT 17.145 67.000 17.475 67.330 ;
      RECT 20.175 67.000 20.505 67.330 ;
      RECT 23.205 67.000 23.535 67.330 ;
      RECT 26.235 67.000 26.565 67.330 ;
      RECT 29.265 67.000 29.595 67.330 ;
      RECT 32.295 67.000 32.625 67.330 ;
      RECT 35.325 67.000 35.655 67.330 ;
      RECT 38.355 67.000 38.685 67.330 ;
      RECT 41.385 67.000 41.715 67.330 ;
      RECT 44.415 67.000 44.745 67.330 ;
      RECT 46.945 67.000 47.275 67.330 ;
      RECT 48.975 67.000 49.305 67.330 ;
      RECT 5.105 67.330 5.275 67.665 ;
      RECT 8.135 67.330 8.305 67.665 ;
      RECT 11.165 67.330 11.335 67.665 ;
      RECT 14.195 67.330 14.365 67.665 ;
      RECT 17.225 67.330 17.395 67.665 ;
      RECT 20.255 67.330 20.425 67.665 ;
      RECT 23.285 67.330 23.455 67.665 ;
      RECT 26.315 67.330 26.485 67.665 ;
      RECT 29.345 67.330 29.515 67.665 ;
      RECT 32.375 67.330 32.545 67.665 ;
      RECT 35.405 67.330 35.575 67.665 ;
      RECT 38.435 67.330 38.605 67.665 ;
      RECT 41.465 67.330 41.635 67.665 ;
      RECT 44.495 67.330 44.665 67.665 ;
      RECT 47.025 67.330 47.195 67.665 ;
      RECT 49.055 67.330 49.225 67.665 ;
      RECT 5.025 67.665 5.355 67.995 ;
      RECT 8.055 67.665 8.385 67.995 ;
      RECT 11.085 67.665 11.415 67.995 ;
      RECT 14.115 67.665 14.445 67.995 ;
      RECT 17.145 67.665 17.475 67.995 ;
      RECT 20.175 67.665 20.505 67.995 ;
      RECT 23.205 67.665 23.535 67.995 ;
      RECT 26.235 67.665 26.565 67.995 ;
      RECT 29.265 67.665 29.595 67.995 ;
      RECT 32.295 67.665 32.625 67.995 ;
      RECT 35.325 67.665 35.655 67.995 ;
      RECT 38.355 67.665 38.685 67.995 ;
      RECT 41.385 67.665 41.715 67.995 ;
      RECT 44.415 67.665 44.745 67.995 ;
      RECT 46.945 67.665 47.275 67.995 ;
      RECT 48.975 67.665 49.305 67.995 ;
      RECT 3.830 69.665 50.000 69.995 ;
      RECT 19.785 71.430 19.955 95.220 ;
      RECT 20.605 71.430 20.775 95.220 ;
      RECT 21.815 71.430 21.985 95.220 ;
      RECT 22.635 71.430 22.805 95.220 ;
      RECT 23.845 71.430 24.015 95.220 ;
      RECT 24.665 71.430 24.835 95.220 ;
      RECT 25.875 71.430 26.045 95.220 ;
      RECT 26.695 71.430 26.865 95.220 ;
      RECT 27.905 71.430 28.075 95.220 ;
      RECT 28.725 71.430 28.895 95.220 ;
      RECT 29.935 71.430 30.105 95.220 ;
      RECT 30.755 71.430 30.925 95.220 ;
      RECT 31.965 71.430 32.135 95.220 ;
      RECT 32.785 71.430 32.955 95.220 ;
      RECT 33.995 71.430 34.165 95.220 ;
      RECT 34.815 71.430 34.985 95.220 ;
      RECT 36.025 71.430 36.195 95.220 ;
      RECT 36.845 71.430 37.015 95.220 ;
      RECT 38.055 71.430 38.225 95.220 ;
      RECT 38.875 71.430 39.045 95.220 ;
      RECT 40.085 71.430 40.255 95.220 ;
      RECT 40.905 71.430 41.075 95.220 ;
      RECT 4.195 79.340 4.365 95.310 ;
      RECT 5.015 79.340 5.185 95.310 ;
      RECT 6.225 79.340 6.395 95.310 ;
      RECT 7.045 79.340 7.215 95.310 ;
      RECT 8.255 85.400 8.425 95.250 ;
      RECT 18.575 85.400 18.745 95.250 ;
      RECT 42.115 87.420 42.285 95.230 ;
      RECT 44.435 87.420 44.605 95.230 ;
      RECT 45.645 87.420 45.815 95.230 ;
      RECT 47.965 87.420 48.135 95.230 ;
      RECT 4.525 95.500 4.855 95.830 ;
      RECT 6.555 95.500 6.885 95.830 ;
      RECT 13.335 95.500 13.665 95.830 ;
      RECT 20.115 95.500 20.445 95.830 ;
      RECT 22.145 95.500 22.475 95.830 ;
      RECT 24.175 95.500 24.505 95.830 ;
      RECT 26.205 95.500 26.535 95.830 ;
      RECT 28.235 95.500 28.565 95.830 ;
      RECT 30.265 95.500 30.595 95.830 ;
      RECT 32.295 95.500 32.625 95.830 ;
      RECT 34.325 95.500 34.655 95.830 ;
      RECT 36.355 95.500 36.685 95.830 ;
      RECT 38.385 95.500 38.715 95.830 ;
      RECT 40.415 95.500 40.745 95.830 ;
      RECT 43.195 95.500 43.525 95.830 ;
      RECT 46.725 95.500 47.055 95.830 ;
      RECT 4.605 95.830 4.775 96.165 ;
      RECT 6.635 95.830 6.805 96.165 ;
      RECT 13.415 95.830 13.585 96.165 ;
      RECT 20.195 95.830 20.365 96.165 ;
      RECT 22.225 95.830 22.395 96.165 ;
      RECT 24.255 95.830 24.425 96.165 ;
      RECT 26.285 95.830 26.455 96.165 ;
      RECT 28.315 95.830 28.485 96.165 ;
      RECT 30.345 95.830 30.515 96.165 ;
      RECT 32.375 95.830 32.545 96.165 ;
      RECT 34.405 95.830 34.575 96.165 ;
      RECT 36.435 95.830 36.605 96.165 ;
      RECT 38.465 95.830 38.635 96.165 ;
      RECT 40.495 95.830 40.665 96.165 ;
      RECT 43.275 95.830 43.445 96.165 ;
      RECT 46.805 95.830 46.975 96.165 ;
      RECT 4.525 96.165 4.855 96.495 ;
      RECT 6.555 96.165 6.885 96.495 ;
      RECT 13.335 96.165 13.665 96.495 ;
      RECT 20.115 96.165 20.445 96.495 ;
      RECT 22.145 96.165 22.475 96.495 ;
      RECT 24.175 96.165 24.505 96.495 ;
      RECT 26.205 96.165 26.535 96.495 ;
      RECT 28.235 96.165 28.565 96.495 ;
      RECT 30.265 96.165 30.595 96.495 ;
      RECT 32.295 96.165 32.625 96.495 ;
      RECT 34.325 96.165 34.655 96.495 ;
      RECT 36.355 96.165 36.685 96.495 ;
      RECT 38.385 96.165 38.715 96.495 ;
      RECT 40.415 96.165 40.745 96.495 ;
      RECT 43.195 96.165 43.525 96.495 ;
      RECT 46.725 96.165 47.055 96.495 ;
      RECT 2.165 98.165 51.995 98.495 ;
      RECT 0.165 100.165 53.995 100.495 ;
    LAYER met1 ;
      RECT 0.170 0.170 53.990 0.490 ;
      RECT 0.170 0.490 0.490 2.490 ;
      RECT 53.670 0.490 53.990 100.170 ;
      RECT 0.490 2.170 48.280 2.490 ;
      RECT 0.170 2.490 0.490 30.490 ;
      RECT 29.670 2.490 29.990 2.670 ;
      RECT 34.670 2.490 34.990 2.670 ;
      RECT 29.345 2.670 32.030 2.990 ;
      RECT 34.515 2.670 37.200 2.990 ;
      RECT 29.345 2.990 29.575 27.195 ;
      RECT 34.515 2.990 34.745 27.195 ;
      RECT 33.665 3.505 33.895 27.670 ;
      RECT 38.835 3.505 39.065 27.670 ;
      RECT 5.170 10.170 7.170 10.490 ;
      RECT 7.170 10.170 7.490 10.670 ;
      RECT 12.670 10.170 13.990 10.490 ;
      RECT 5.170 10.490 5.490 10.670 ;
      RECT 12.670 10.490 12.990 10.990 ;
      RECT 13.670 10.490 13.990 10.670 ;
      RECT 0.490 10.670 3.985 10.990 ;
      RECT 4.305 10.670 5.670 10.990 ;
      RECT 7.155 10.670 12.670 10.990 ;
      RECT 13.495 10.670 18.350 10.990 ;
      RECT 3.985 10.990 4.215 27.670 ;
      RECT 7.155 10.990 7.385 27.210 ;
      RECT 10.325 10.990 10.555 27.210 ;
      RECT 13.495 10.990 13.725 27.210 ;
      RECT 16.665 10.990 16.895 27.210 ;
      RECT 6.305 11.440 6.535 27.670 ;
      RECT 9.475 11.440 9.705 27.670 ;
      RECT 12.645 11.440 12.875 27.670 ;
      RECT 15.815 11.440 16.045 27.670 ;
      RECT 18.985 11.440 19.215 27.670 ;
      RECT 39.685 18.670 40.620 18.990 ;
      RECT 41.355 18.670 42.290 18.990 ;
      RECT 39.685 18.990 39.915 27.275 ;
      RECT 41.355 18.990 41.585 27.275 ;
      RECT 40.505 19.425 40.735 27.670 ;
      RECT 42.175 19.425 42.405 27.670 ;
      RECT 42.670 20.670 46.805 20.990 ;
      RECT 47.365 20.670 48.185 20.990 ;
      RECT 44.695 20.990 44.925 27.195 ;
      RECT 45.635 20.990 45.865 27.195 ;
      RECT 46.575 20.990 46.805 27.195 ;
      RECT 47.425 20.990 47.655 27.670 ;
      RECT 45.165 21.505 45.395 27.670 ;
      RECT 46.105 21.505 46.335 27.670 ;
      RECT 47.895 21.505 48.125 27.670 ;
      RECT 19.835 22.670 21.520 22.990 ;
      RECT 19.835 22.990 20.065 27.115 ;
      RECT 22.155 23.585 22.385 27.670 ;
      RECT 43.025 23.670 43.990 23.990 ;
      RECT 43.025 23.990 43.255 27.255 ;
      RECT 43.845 24.445 44.075 27.670 ;
      RECT 23.005 24.670 27.860 24.990 ;
      RECT 23.005 24.990 23.235 27.340 ;
      RECT 26.175 24.990 26.405 27.340 ;
      RECT 25.325 25.250 25.555 27.670 ;
      RECT 28.495 25.250 28.725 27.670 ;
      RECT 3.985 27.670 4.215 28.170 ;
      RECT 4.215 27.670 6.535 27.990 ;
      RECT 8.340 27.670 9.705 27.990 ;
      RECT 11.190 27.670 13.990 27.990 ;
      RECT 14.360 27.670 16.045 27.990 ;
      RECT 17.530 27.670 19.990 27.990 ;
      RECT 20.700 27.670 23.490 27.990 ;
      RECT 23.870 27.670 25.555 27.990 ;
      RECT 27.040 27.670 28.725 27.990 ;
      RECT 31.210 27.670 35.990 27.990 ;
      RECT 36.380 27.670 39.065 27.990 ;
      RECT 39.670 27.670 40.735 27.990 ;
      RECT 41.170 27.670 42.405 27.990 ;
      RECT 43.140 27.670 44.075 27.990 ;
      RECT 45.165 27.670 46.335 27.990 ;
      RECT 47.365 27.670 48.185 27.990 ;
      RECT 8.170 27.990 8.490 28.170 ;
      RECT 43.170 27.990 43.490 28.170 ;
      RECT 47.425 27.990 47.655 28.170 ;
      RECT 3.985 28.170 6.535 28.490 ;
      RECT 7.155 28.170 12.670 28.490 ;
      RECT 12.670 28.170 12.990 28.670 ;
      RECT 13.495 28.170 16.045 28.490 ;
      RECT 16.665 28.170 22.385 28.490 ;
      RECT 23.005 28.170 25.555 28.490 ;
      RECT 26.175 28.170 28.670 28.490 ;
      RECT 28.670 28.170 28.990 28.990 ;
      RECT 29.345 28.170 33.990 28.490 ;
      RECT 34.515 28.170 39.065 28.490 ;
      RECT 39.685 28.170 42.170 28.490 ;
      RECT 42.170 28.170 42.490 28.670 ;
      RECT 43.025 28.170 44.075 28.490 ;
      RECT 44.695 28.170 46.805 28.490 ;
      RECT 47.365 28.170 48.185 28.490 ;
      RECT 13.670 28.490 13.990 28.990 ;
      RECT 15.670 28.490 15.990 28.670 ;
      RECT 16.670 28.490 16.990 28.990 ;
      RECT 23.170 28.490 23.490 29.170 ;
      RECT 45.170 28.490 45.490 28.990 ;
      RECT 12.670 28.670 13.670 28.990 ;
      RECT 15.670 28.670 16.670 28.990 ;
      RECT 28.990 28.670 36.990 28.990 ;
      RECT 38.670 28.670 41.990 28.990 ;
      RECT 42.170 28.670 45.170 28.990 ;
      RECT 13.670 29.170 28.490 29.490 ;
      RECT 35.670 29.170 40.490 29.490 ;
      RECT 36.670 29.670 45.490 29.990 ;
      RECT 0.490 30.170 48.280 30.490 ;
      RECT 0.170 30.490 0.490 100.170 ;
      RECT 4.170 30.490 4.490 30.670 ;
      RECT 3.985 30.670 8.935 30.990 ;
      RECT 8.935 30.670 9.165 34.255 ;
      RECT 3.985 30.990 4.215 34.670 ;
      RECT 5.655 30.990 5.885 34.255 ;
      RECT 7.295 30.990 7.525 34.255 ;
      RECT 4.805 31.445 5.035 34.670 ;
      RECT 6.475 31.445 6.705 34.670 ;
      RECT 8.115 31.445 8.345 34.670 ;
      RECT 10.670 31.670 40.990 31.990 ;
      RECT 9.670 32.170 42.990 32.490 ;
      RECT 9.785 32.670 13.140 32.990 ;
      RECT 9.785 32.990 10.015 34.310 ;
      RECT 11.955 32.990 12.185 34.670 ;
      RECT 11.105 33.300 11.335 34.670 ;
      RECT 13.275 33.300 13.505 34.990 ;
      RECT 3.985 34.670 4.215 35.170 ;
      RECT 4.215 34.670 5.035 34.990 ;
      RECT 6.475 34.670 9.990 34.990 ;
      RECT 10.150 34.670 11.335 34.990 ;
      RECT 11.955 34.670 12.185 35.170 ;
      RECT 12.185 34.670 13.275 34.990 ;
      RECT 10.170 34.990 10.490 35.170 ;
      RECT 3.985 35.170 5.035 35.490 ;
      RECT 5.655 35.170 9.165 35.490 ;
      RECT 9.785 35.170 11.335 35.490 ;
      RECT 11.955 35.170 13.505 35.490 ;
      RECT 8.670 35.490 8.990 35.990 ;
      RECT 8.990 35.670 43.490 35.990 ;
      RECT 5.670 36.170 17.990 36.490 ;
      RECT 24.670 36.170 24.990 37.170 ;
      RECT 24.990 36.170 33.990 36.490 ;
      RECT 4.065 37.035 6.155 37.625 ;
      RECT 9.165 37.035 11.255 37.170 ;
      RECT 12.095 37.035 14.185 37.490 ;
      RECT 17.195 37.035 19.285 37.625 ;
      RECT 20.125 37.035 22.215 37.170 ;
      RECT 25.225 37.035 27.315 37.625 ;
      RECT 28.155 37.035 30.245 37.625 ;
      RECT 33.255 37.035 35.345 37.625 ;
      RECT 36.185 37.035 38.275 37.625 ;
      RECT 41.285 37.035 43.375 37.625 ;
      RECT 9.485 37.170 11.255 37.490 ;
      RECT 14.185 37.170 16.990 37.490 ;
      RECT 20.125 37.170 22.215 37.625 ;
      RECT 22.215 37.170 24.990 37.490 ;
      RECT 9.165 37.490 11.255 37.625 ;
      RECT 12.095 37.490 14.185 37.625 ;
      RECT 16.670 37.490 16.990 38.490 ;
      RECT 16.990 38.170 25.990 38.490 ;
      RECT 2.170 39.170 51.990 39.490 ;
      RECT 2.170 39.490 2.490 41.490 ;
      RECT 51.670 39.490 51.990 98.170 ;
      RECT 8.670 40.670 46.990 40.990 ;
      RECT 2.490 41.170 50.000 41.490 ;
      RECT 2.170 41.490 2.490 42.490 ;
      RECT 7.670 41.490 7.990 42.170 ;
      RECT 10.670 41.490 10.990 42.170 ;
      RECT 37.670 41.490 37.990 42.170 ;
      RECT 11.670 41.670 27.490 41.990 ;
      RECT 39.670 41.670 47.490 41.990 ;
      RECT 2.490 42.170 5.600 42.490 ;
      RECT 7.195 42.170 8.630 42.490 ;
      RECT 10.225 42.170 11.660 42.490 ;
      RECT 13.255 42.170 35.900 42.490 ;
      RECT 37.495 42.170 38.930 42.490 ;
      RECT 40.525 42.170 41.990 42.490 ;
      RECT 43.555 42.170 44.990 42.490 ;
      RECT 2.170 42.490 2.490 78.670 ;
      RECT 4.165 42.490 4.395 67.170 ;
      RECT 7.195 42.490 7.425 66.670 ;
      RECT 10.225 42.490 10.455 66.670 ;
      RECT 13.255 42.490 13.485 66.670 ;
      RECT 16.285 42.490 16.515 66.670 ;
      RECT 19.315 42.490 19.545 66.670 ;
      RECT 22.345 42.490 22.575 66.670 ;
      RECT 25.375 42.490 25.605 66.670 ;
      RECT 28.405 42.490 28.635 66.670 ;
      RECT 31.435 42.490 31.665 66.670 ;
      RECT 34.465 42.490 34.695 66.670 ;
      RECT 37.495 42.490 37.725 66.670 ;
      RECT 40.525 42.490 40.755 66.670 ;
      RECT 43.555 42.490 43.785 66.670 ;
      RECT 5.985 42.980 6.215 67.170 ;
      RECT 9.015 42.980 9.245 67.170 ;
      RECT 12.045 42.980 12.275 67.170 ;
      RECT 15.075 42.980 15.305 67.170 ;
      RECT 18.105 42.980 18.335 67.170 ;
      RECT 21.135 42.980 21.365 67.170 ;
      RECT 24.165 42.980 24.395 67.170 ;
      RECT 27.195 42.980 27.425 67.170 ;
      RECT 30.225 42.980 30.455 67.170 ;
      RECT 33.255 42.980 33.485 67.170 ;
      RECT 36.285 42.980 36.515 67.170 ;
      RECT 39.315 42.980 39.545 67.170 ;
      RECT 42.345 42.980 42.575 67.170 ;
      RECT 45.375 42.980 45.605 67.170 ;
      RECT 49.170 49.670 51.670 49.990 ;
      RECT 49.170 49.990 49.490 50.170 ;
      RECT 46.585 50.170 47.520 50.490 ;
      RECT 48.615 50.170 49.550 50.490 ;
      RECT 46.585 50.490 46.815 66.710 ;
      RECT 48.615 50.490 48.845 67.170 ;
      RECT 47.405 50.940 47.635 67.170 ;
      RECT 49.435 50.940 49.665 67.170 ;
      RECT 4.165 67.170 4.395 67.670 ;
      RECT 4.395 67.170 6.215 67.490 ;
      RECT 7.810 67.170 9.245 67.490 ;
      RECT 10.840 67.170 12.275 67.490 ;
      RECT 13.870 67.170 16.490 67.490 ;
      RECT 16.900 67.170 19.490 67.490 ;
      RECT 19.930 67.170 22.490 67.490 ;
      RECT 22.960 67.170 25.490 67.490 ;
      RECT 25.990 67.170 28.490 67.490 ;
      RECT 29.020 67.170 30.490 67.490 ;
      RECT 32.050 67.170 33.485 67.490 ;
      RECT 35.080 67.170 36.515 67.490 ;
      RECT 38.110 67.170 39.545 67.490 ;
      RECT 40.170 67.170 42.575 67.490 ;
      RECT 43.170 67.170 45.605 67.490 ;
      RECT 46.700 67.170 47.635 67.490 ;
      RECT 48.615 67.170 48.845 67.670 ;
      RECT 48.845 67.170 49.665 67.490 ;
      RECT 4.165 67.670 6.215 67.990 ;
      RECT 7.195 67.670 15.305 67.990 ;
      RECT 16.285 67.670 36.515 67.990 ;
      RECT 37.495 67.670 39.545 67.990 ;
      RECT 40.525 67.670 42.575 67.990 ;
      RECT 43.555 67.670 45.605 67.990 ;
      RECT 46.585 67.670 47.635 67.990 ;
      RECT 48.615 67.670 49.665 67.990 ;
      RECT 36.170 67.990 36.490 68.170 ;
      RECT 39.170 67.990 39.490 68.170 ;
      RECT 40.670 67.990 40.990 68.490 ;
      RECT 43.670 67.990 43.990 68.990 ;
      RECT 36.170 68.170 40.670 68.490 ;
      RECT 14.670 68.670 43.670 68.990 ;
      RECT 19.670 69.170 46.990 69.490 ;
      RECT 2.490 69.670 50.000 69.990 ;
      RECT 19.170 70.170 21.990 70.490 ;
      RECT 22.170 70.170 24.170 70.490 ;
      RECT 24.170 70.170 24.490 70.670 ;
      RECT 36.170 70.170 36.490 70.670 ;
      RECT 36.490 70.170 38.490 70.490 ;
      RECT 38.670 70.170 38.990 70.990 ;
      RECT 38.990 70.170 40.490 70.490 ;
      RECT 21.670 70.490 21.990 70.990 ;
      RECT 16.170 70.670 20.690 70.990 ;
      RECT 21.990 70.670 22.720 70.990 ;
      RECT 23.815 70.670 24.750 70.990 ;
      RECT 25.170 70.670 26.780 70.990 ;
      RECT 27.875 70.670 28.810 70.990 ;
      RECT 29.905 70.670 30.840 70.990 ;
      RECT 31.935 70.670 32.870 70.990 ;
      RECT 33.965 70.670 35.490 70.990 ;
      RECT 35.995 70.670 36.930 70.990 ;
      RECT 38.025 70.670 38.670 70.990 ;
      RECT 40.055 70.670 43.490 70.990 ;
      RECT 19.755 70.990 19.985 95.170 ;
      RECT 21.785 70.990 22.015 95.170 ;
      RECT 23.815 70.990 24.045 95.170 ;
      RECT 25.845 70.990 26.075 95.170 ;
      RECT 27.875 70.990 28.105 95.170 ;
      RECT 29.905 70.990 30.135 95.170 ;
      RECT 31.935 70.990 32.165 95.170 ;
      RECT 33.965 70.990 34.195 95.170 ;
      RECT 35.995 70.990 36.225 95.170 ;
      RECT 38.025 70.990 38.255 95.170 ;
      RECT 40.055 70.990 40.285 95.170 ;
      RECT 20.575 71.480 20.805 95.670 ;
      RECT 22.605 71.480 22.835 95.670 ;
      RECT 24.635 71.480 24.865 95.670 ;
      RECT 26.665 71.480 26.895 95.670 ;
      RECT 28.695 71.480 28.925 95.670 ;
      RECT 30.725 71.480 30.955 95.670 ;
      RECT 32.755 71.480 32.985 95.670 ;
      RECT 34.785 71.480 35.015 95.670 ;
      RECT 36.815 71.480 37.045 95.670 ;
      RECT 38.845 71.480 39.075 95.670 ;
      RECT 40.875 71.480 41.105 95.670 ;
      RECT 6.670 78.170 6.990 78.670 ;
      RECT 6.990 78.170 11.990 78.490 ;
      RECT 2.170 78.670 5.100 78.990 ;
      RECT 6.195 78.670 7.130 78.990 ;
      RECT 2.170 78.990 2.490 98.170 ;
      RECT 4.165 78.990 4.395 95.670 ;
      RECT 6.195 78.990 6.425 95.210 ;
      RECT 4.985 79.440 5.215 95.670 ;
      RECT 7.015 79.440 7.245 95.670 ;
      RECT 8.225 84.670 13.910 84.990 ;
      RECT 8.225 84.990 8.455 95.150 ;
      RECT 18.545 85.500 18.775 95.670 ;
      RECT 43.170 86.170 45.990 86.490 ;
      RECT 43.170 86.490 43.490 86.670 ;
      RECT 45.670 86.490 45.990 86.670 ;
      RECT 42.085 86.670 43.770 86.990 ;
      RECT 45.615 86.670 47.300 86.990 ;
      RECT 42.085 86.990 42.315 95.250 ;
      RECT 45.615 86.990 45.845 95.670 ;
      RECT 44.405 87.400 44.635 95.670 ;
      RECT 47.935 87.400 48.165 95.670 ;
      RECT 4.165 95.670 4.395 96.170 ;
      RECT 4.395 95.670 5.215 95.990 ;
      RECT 6.310 95.670 7.670 95.990 ;
      RECT 7.670 95.670 7.990 96.490 ;
      RECT 13.090 95.670 18.775 95.990 ;
      RECT 19.870 95.670 20.805 95.990 ;
      RECT 22.220 95.670 22.835 95.990 ;
      RECT 24.250 95.670 24.865 95.990 ;
      RECT 26.280 95.670 26.895 95.990 ;
      RECT 28.310 95.670 28.925 95.990 ;
      RECT 30.340 95.670 30.955 95.990 ;
      RECT 32.370 95.670 32.985 95.990 ;
      RECT 34.400 95.670 35.015 95.990 ;
      RECT 36.430 95.670 37.045 95.990 ;
      RECT 38.140 95.670 39.075 95.990 ;
      RECT 40.170 95.670 41.105 95.990 ;
      RECT 42.950 95.670 44.635 95.990 ;
      RECT 45.615 95.670 45.845 96.170 ;
      RECT 45.845 95.670 48.165 95.990 ;
      RECT 43.170 95.990 43.490 96.170 ;
      RECT 4.165 96.170 5.215 96.490 ;
      RECT 6.195 96.170 7.245 96.490 ;
      RECT 7.990 96.170 18.775 96.490 ;
      RECT 19.170 96.170 35.170 96.490 ;
      RECT 35.170 96.170 35.490 96.670 ;
      RECT 35.995 96.170 37.045 96.490 ;
      RECT 38.025 96.170 39.075 96.490 ;
      RECT 40.055 96.170 41.105 96.490 ;
      RECT 42.085 96.170 44.635 96.490 ;
      RECT 45.615 96.170 48.165 96.490 ;
      RECT 6.670 96.490 6.990 96.670 ;
      RECT 19.170 96.490 19.490 96.990 ;
      RECT 36.170 96.490 36.490 96.670 ;
      RECT 38.170 96.490 38.490 96.670 ;
      RECT 40.170 96.490 40.490 96.670 ;
      RECT 42.170 96.490 42.490 96.990 ;
      RECT 6.670 96.670 19.170 96.990 ;
      RECT 35.170 96.670 42.170 96.990 ;
      RECT 2.170 98.170 51.990 98.490 ;
      RECT 0.170 100.170 53.990 100.490 ;
    LAYER met2 ;
      RECT 40.170 18.670 40.490 29.490 ;
      RECT 41.670 18.670 41.990 28.990 ;
      RECT 42.670 20.670 42.990 32.490 ;
      RECT 20.170 22.670 20.490 30.490 ;
      RECT 43.670 23.670 43.990 30.490 ;
      RECT 23.170 24.670 23.490 27.990 ;
      RECT 38.170 27.170 39.170 27.490 ;
      RECT 39.170 27.170 39.490 27.670 ;
      RECT 38.170 27.490 38.490 28.490 ;
      RECT 13.670 27.670 13.990 29.490 ;
      RECT 14.670 27.670 14.990 68.990 ;
      RECT 19.670 27.670 19.990 96.490 ;
      RECT 25.170 27.670 25.490 40.990 ;
      RECT 27.170 27.670 27.490 41.990 ;
      RECT 35.670 27.670 35.990 29.490 ;
      RECT 38.670 27.670 38.990 28.990 ;
      RECT 39.170 27.670 39.990 27.990 ;
      RECT 41.170 27.670 41.490 67.990 ;
      RECT 45.170 27.670 45.490 29.990 ;
      RECT 39.670 27.990 39.990 41.990 ;
      RECT 33.670 28.170 34.990 28.490 ;
      RECT 40.670 28.170 40.990 95.990 ;
      RECT 43.170 28.170 43.490 35.990 ;
      RECT 47.670 28.170 47.990 30.490 ;
      RECT 36.670 28.670 36.990 37.490 ;
      RECT 28.170 29.170 28.490 37.490 ;
      RECT 10.170 30.170 10.490 32.990 ;
      RECT 10.670 31.670 10.990 34.990 ;
      RECT 9.670 32.170 9.990 34.990 ;
      RECT 38.670 35.670 38.990 95.990 ;
      RECT 5.670 36.170 5.990 37.490 ;
      RECT 17.670 36.170 17.990 37.490 ;
      RECT 33.670 36.170 33.990 37.490 ;
      RECT 9.170 37.170 9.490 39.490 ;
      RECT 25.670 37.170 25.990 38.490 ;
      RECT 41.670 37.170 41.990 39.490 ;
      RECT 8.670 40.670 8.990 67.490 ;
      RECT 46.670 40.670 46.990 50.490 ;
      RECT 13.670 41.170 13.990 42.490 ;
      RECT 41.670 41.170 41.990 42.490 ;
      RECT 43.670 41.170 43.990 42.490 ;
      RECT 11.670 41.670 11.990 78.490 ;
      RECT 47.170 41.670 47.490 67.490 ;
      RECT 16.170 67.170 16.490 70.990 ;
      RECT 19.170 67.170 19.490 70.490 ;
      RECT 22.170 67.170 22.490 70.490 ;
      RECT 25.170 67.170 25.490 70.990 ;
      RECT 28.170 67.170 28.490 70.990 ;
      RECT 30.170 67.170 30.490 70.990 ;
      RECT 32.170 67.170 32.490 70.990 ;
      RECT 35.170 67.170 35.490 70.990 ;
      RECT 38.170 67.170 38.490 70.490 ;
      RECT 40.170 67.170 40.490 70.490 ;
      RECT 43.170 67.170 43.490 70.990 ;
      RECT 16.670 67.670 16.990 96.490 ;
      RECT 46.670 67.670 46.990 69.490 ;
      RECT 20.170 68.670 20.490 95.990 ;
      RECT 13.170 84.670 13.490 98.490 ;
      RECT 45.670 96.170 45.990 98.490 ;
  END
END dicml_bias

END LIBRARY
