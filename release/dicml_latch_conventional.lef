VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dicml_latch_conventional
  CLASS BLOCK ;
  FOREIGN dicml_latch_conventional 1.830 1.830 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.660 BY 20.660 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.305 8.170 3.625 8.490 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.095 8.170 5.415 8.490 ;
    END
  END DB
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 3.245 16.170 3.565 16.490 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 4.565 16.170 4.885 16.490 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.270 7.670 5.590 7.990 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.480 7.670 3.800 7.990 ;
    END
  END QB
  PIN IBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 8.700 15.670 9.020 15.990 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 7.165 18.170 7.485 18.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.925 2.670 2.245 2.990 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 20.495 0.495 ;
      RECT 0.165 0.495 0.495 20.165 ;
      RECT 20.165 0.495 20.495 20.495 ;
      RECT 1.830 2.165 18.480 2.495 ;
      RECT 2.015 3.485 2.185 7.215 ;
      RECT 2.485 3.485 2.655 7.215 ;
      RECT 3.335 3.485 3.505 7.215 ;
      RECT 3.805 3.485 3.975 7.215 ;
      RECT 4.275 3.485 4.445 7.215 ;
      RECT 5.125 3.485 5.295 7.215 ;
      RECT 5.595 3.485 5.765 7.215 ;
      RECT 6.065 3.485 6.235 7.215 ;
      RECT 6.915 3.485 7.085 7.215 ;
      RECT 7.385 3.485 7.555 7.215 ;
      RECT 7.855 3.485 8.025 7.215 ;
      RECT 8.705 3.485 8.875 7.215 ;
      RECT 9.175 3.485 9.345 7.215 ;
      RECT 9.645 3.485 9.815 7.215 ;
      RECT 10.495 3.485 10.665 7.215 ;
      RECT 10.965 3.485 11.135 7.215 ;
      RECT 11.435 3.485 11.605 7.215 ;
      RECT 12.285 3.485 12.455 7.215 ;
      RECT 12.755 3.485 12.925 7.215 ;
      RECT 13.225 3.485 13.395 7.215 ;
      RECT 14.075 3.485 14.245 7.215 ;
      RECT 14.545 3.485 14.715 7.215 ;
      RECT 15.015 3.485 15.185 7.215 ;
      RECT 15.865 3.485 16.035 7.215 ;
      RECT 16.335 3.485 16.505 7.215 ;
      RECT 16.805 3.485 16.975 7.215 ;
      RECT 17.655 3.485 17.825 7.215 ;
      RECT 18.125 3.485 18.295 7.215 ;
      RECT 2.170 7.500 2.500 7.830 ;
      RECT 3.960 7.500 4.290 7.830 ;
      RECT 5.750 7.500 6.080 7.830 ;
      RECT 7.540 7.500 7.870 7.830 ;
      RECT 9.330 7.500 9.660 7.830 ;
      RECT 11.120 7.500 11.450 7.830 ;
      RECT 12.910 7.500 13.240 7.830 ;
      RECT 14.700 7.500 15.030 7.830 ;
      RECT 16.490 7.500 16.820 7.830 ;
      RECT 17.810 7.500 18.140 7.830 ;
      RECT 2.250 7.830 2.420 8.165 ;
      RECT 4.040 7.830 4.210 8.165 ;
      RECT 5.830 7.830 6.000 8.165 ;
      RECT 7.620 7.830 7.790 8.165 ;
      RECT 9.410 7.830 9.580 8.165 ;
      RECT 11.200 7.830 11.370 8.165 ;
      RECT 12.990 7.830 13.160 8.165 ;
      RECT 14.780 7.830 14.950 8.165 ;
      RECT 16.570 7.830 16.740 8.165 ;
      RECT 17.890 7.830 18.060 8.165 ;
      RECT 2.170 8.165 2.500 8.495 ;
      RECT 3.960 8.165 4.290 8.495 ;
      RECT 5.750 8.165 6.080 8.495 ;
      RECT 7.540 8.165 7.870 8.495 ;
      RECT 9.330 8.165 9.660 8.495 ;
      RECT 11.120 8.165 11.450 8.495 ;
      RECT 12.910 8.165 13.240 8.495 ;
      RECT 14.700 8.165 15.030 8.495 ;
      RECT 16.490 8.165 16.820 8.495 ;
      RECT 17.810 8.165 18.140 8.495 ;
      RECT 1.830 10.165 18.480 10.495 ;
      RECT 2.015 11.485 2.185 15.215 ;
      RECT 2.485 11.485 2.655 15.215 ;
      RECT 3.335 11.485 3.505 15.215 ;
      RECT 3.805 11.485 3.975 15.215 ;
      RECT 4.655 11.485 4.825 15.215 ;
      RECT 5.125 11.485 5.295 15.215 ;
      RECT 5.975 11.485 6.145 15.215 ;
      RECT 6.445 11.485 6.615 15.215 ;
      RECT 7.295 11.485 7.465 15.215 ;
      RECT 7.765 11.485 7.935 15.215 ;
      RECT 8.615 12.495 8.785 15.205 ;
      RECT 9.435 12.495 9.605 15.205 ;
      RECT 10.285 12.495 10.455 15.205 ;
      RECT 11.105 12.495 11.275 15.205 ;
      RECT 11.925 12.495 12.095 15.205 ;
      RECT 12.745 12.495 12.915 15.205 ;
      RECT 13.565 12.495 13.735 15.205 ;
      RECT 14.415 12.495 14.585 15.205 ;
      RECT 15.235 12.495 15.405 15.205 ;
      RECT 2.170 15.500 2.500 15.830 ;
      RECT 3.490 15.500 3.820 15.830 ;
      RECT 4.810 15.500 5.140 15.830 ;
      RECT 6.130 15.500 6.460 15.830 ;
      RECT 7.450 15.500 7.780 15.830 ;
      RECT 8.945 15.500 9.275 15.830 ;
      RECT 12.255 15.500 12.585 15.830 ;
      RECT 14.745 15.500 15.075 15.830 ;
      RECT 2.250 15.830 2.420 16.165 ;
      RECT 3.570 15.830 3.740 16.165 ;
      RECT 4.890 15.830 5.060 16.165 ;
      RECT 6.210 15.830 6.380 16.165 ;
      RECT 7.530 15.830 7.700 16.165 ;
      RECT 9.025 15.830 9.195 16.165 ;
      RECT 12.335 15.830 12.505 16.165 ;
      RECT 14.825 15.830 14.995 16.165 ;
      RECT 2.170 16.165 2.500 16.495 ;
      RECT 3.490 16.165 3.820 16.495 ;
      RECT 4.810 16.165 5.140 16.495 ;
      RECT 6.130 16.165 6.460 16.495 ;
      RECT 7.450 16.165 7.780 16.495 ;
      RECT 8.945 16.165 9.275 16.495 ;
      RECT 12.255 16.165 12.585 16.495 ;
      RECT 14.745 16.165 15.075 16.495 ;
      RECT 2.030 17.985 4.190 18.675 ;
      RECT 7.130 17.985 9.290 18.675 ;
      RECT 10.060 17.985 12.220 18.675 ;
      RECT 15.160 17.985 17.320 18.675 ;
      RECT 0.165 20.165 20.165 20.495 ;
    LAYER met1 ;
      RECT 0.170 0.170 20.490 0.490 ;
      RECT 0.170 0.490 0.490 10.490 ;
      RECT 20.170 0.490 20.490 20.490 ;
      RECT 5.670 1.670 11.490 1.990 ;
      RECT 1.830 2.170 18.480 2.490 ;
      RECT 2.170 2.490 2.490 2.670 ;
      RECT 17.670 2.490 17.990 2.670 ;
      RECT 0.490 2.670 1.925 2.990 ;
      RECT 2.245 2.670 2.745 2.990 ;
      RECT 3.305 2.670 4.490 2.990 ;
      RECT 5.095 2.670 8.055 2.990 ;
      RECT 8.670 2.670 9.845 2.990 ;
      RECT 10.465 2.670 11.635 2.990 ;
      RECT 12.170 2.670 13.490 2.990 ;
      RECT 14.045 2.670 17.005 2.990 ;
      RECT 17.565 2.670 18.385 2.990 ;
      RECT 1.985 2.990 2.215 7.670 ;
      RECT 3.305 2.990 3.535 7.115 ;
      RECT 4.245 2.990 4.475 7.115 ;
      RECT 5.095 2.990 5.325 7.115 ;
      RECT 6.035 2.990 6.265 7.115 ;
      RECT 6.885 2.990 7.115 7.115 ;
      RECT 7.825 2.990 8.055 7.115 ;
      RECT 8.675 2.990 8.905 7.115 ;
      RECT 9.615 2.990 9.845 7.115 ;
      RECT 10.465 2.990 10.695 7.115 ;
      RECT 11.405 2.990 11.635 7.115 ;
      RECT 12.255 2.990 12.485 7.115 ;
      RECT 13.195 2.990 13.425 7.115 ;
      RECT 14.045 2.990 14.275 7.115 ;
      RECT 14.985 2.990 15.215 7.115 ;
      RECT 15.835 2.990 16.065 7.115 ;
      RECT 16.775 2.990 17.005 7.115 ;
      RECT 17.625 2.990 17.855 7.670 ;
      RECT 2.455 3.585 2.685 7.670 ;
      RECT 3.775 3.585 4.005 7.670 ;
      RECT 5.565 3.585 5.795 7.670 ;
      RECT 7.355 3.585 7.585 7.670 ;
      RECT 9.145 3.585 9.375 7.670 ;
      RECT 10.935 3.585 11.165 7.670 ;
      RECT 12.725 3.585 12.955 7.670 ;
      RECT 14.515 3.585 14.745 7.670 ;
      RECT 16.305 3.585 16.535 7.670 ;
      RECT 18.095 3.585 18.325 7.670 ;
      RECT 1.925 7.670 2.745 7.990 ;
      RECT 3.170 7.670 3.480 7.990 ;
      RECT 3.800 7.670 4.300 7.990 ;
      RECT 5.590 7.670 6.090 7.990 ;
      RECT 7.060 7.670 7.880 7.990 ;
      RECT 8.850 7.670 9.670 7.990 ;
      RECT 10.170 7.670 11.990 7.990 ;
      RECT 12.430 7.670 15.040 7.990 ;
      RECT 16.010 7.670 16.830 7.990 ;
      RECT 17.565 7.670 18.385 7.990 ;
      RECT 1.985 7.990 2.215 8.170 ;
      RECT 17.625 7.990 17.855 8.170 ;
      RECT 1.925 8.170 2.745 8.490 ;
      RECT 3.625 8.170 4.170 8.490 ;
      RECT 4.170 8.170 4.490 8.670 ;
      RECT 5.415 8.170 8.055 8.490 ;
      RECT 8.675 8.170 9.845 8.490 ;
      RECT 10.465 8.170 11.635 8.490 ;
      RECT 12.170 8.170 13.490 8.490 ;
      RECT 14.045 8.170 15.490 8.490 ;
      RECT 15.835 8.170 17.005 8.490 ;
      RECT 17.565 8.170 18.385 8.490 ;
      RECT 9.170 8.490 9.490 8.990 ;
      RECT 10.670 8.490 10.990 8.670 ;
      RECT 16.170 8.490 16.490 8.990 ;
      RECT 4.170 8.670 9.170 8.990 ;
      RECT 10.670 8.670 10.990 9.490 ;
      RECT 10.990 8.670 16.170 8.990 ;
      RECT 7.170 9.170 10.670 9.490 ;
      RECT 3.170 9.670 9.490 9.990 ;
      RECT 0.490 10.170 18.480 10.490 ;
      RECT 0.170 10.490 0.490 20.170 ;
      RECT 2.170 10.490 2.490 10.670 ;
      RECT 1.925 10.670 2.745 10.990 ;
      RECT 3.245 10.670 4.065 10.990 ;
      RECT 4.565 10.670 11.490 10.990 ;
      RECT 1.985 10.990 2.215 15.670 ;
      RECT 3.305 10.990 3.535 15.115 ;
      RECT 4.625 10.990 4.855 15.115 ;
      RECT 5.945 10.990 6.175 15.115 ;
      RECT 7.265 10.990 7.495 15.115 ;
      RECT 2.455 11.585 2.685 15.670 ;
      RECT 3.775 11.585 4.005 15.670 ;
      RECT 5.095 11.585 5.325 15.670 ;
      RECT 6.415 11.585 6.645 15.670 ;
      RECT 7.735 11.585 7.965 15.670 ;
      RECT 8.585 11.670 15.320 11.990 ;
      RECT 8.585 11.990 8.815 15.255 ;
      RECT 10.255 11.990 10.485 15.255 ;
      RECT 11.895 11.990 12.125 15.255 ;
      RECT 13.535 11.990 13.765 15.255 ;
      RECT 14.385 11.990 14.615 15.670 ;
      RECT 9.405 12.445 9.635 15.670 ;
      RECT 11.075 12.445 11.305 15.670 ;
      RECT 12.715 12.445 12.945 15.670 ;
      RECT 15.205 12.445 15.435 15.670 ;
      RECT 1.925 15.670 2.745 15.990 ;
      RECT 3.245 15.670 4.065 15.990 ;
      RECT 4.565 15.670 6.705 15.990 ;
      RECT 7.205 15.670 8.025 15.990 ;
      RECT 9.020 15.670 9.635 15.990 ;
      RECT 11.075 15.670 12.945 15.990 ;
      RECT 14.385 15.670 14.615 16.170 ;
      RECT 14.615 15.670 15.435 15.990 ;
      RECT 1.985 15.990 2.215 16.170 ;
      RECT 9.170 15.990 9.490 16.670 ;
      RECT 1.925 16.170 2.745 16.490 ;
      RECT 3.565 16.170 4.065 16.490 ;
      RECT 4.885 16.170 6.705 16.490 ;
      RECT 7.205 16.170 8.025 16.490 ;
      RECT 8.585 16.170 9.170 16.490 ;
      RECT 9.490 16.170 9.635 16.490 ;
      RECT 10.255 16.170 13.765 16.490 ;
      RECT 14.385 16.170 15.435 16.490 ;
      RECT 3.670 16.490 3.990 16.670 ;
      RECT 7.670 16.490 7.990 16.990 ;
      RECT 10.670 16.490 10.990 16.990 ;
      RECT 3.670 16.670 7.670 16.990 ;
      RECT 9.170 16.670 10.670 16.990 ;
      RECT 3.670 17.170 7.990 17.490 ;
      RECT 9.170 17.170 15.990 17.490 ;
      RECT 2.065 18.035 4.155 18.625 ;
      RECT 7.165 18.035 9.255 18.170 ;
      RECT 10.095 18.035 12.185 18.625 ;
      RECT 15.195 18.035 17.285 18.625 ;
      RECT 7.485 18.170 9.490 18.490 ;
      RECT 7.165 18.490 9.255 18.625 ;
      RECT 0.170 20.170 20.170 20.490 ;
    LAYER met2 ;
      RECT 5.670 1.670 5.990 7.170 ;
      RECT 11.170 1.670 11.490 2.670 ;
      RECT 4.170 2.670 5.490 2.990 ;
      RECT 7.670 2.670 8.990 2.990 ;
      RECT 11.170 2.670 12.490 2.990 ;
      RECT 13.170 2.670 14.490 2.990 ;
      RECT 7.670 2.990 7.990 17.490 ;
      RECT 5.170 7.170 5.990 7.490 ;
      RECT 5.170 7.490 5.490 15.990 ;
      RECT 3.170 7.670 3.490 18.490 ;
      RECT 5.670 7.670 7.170 7.990 ;
      RECT 7.170 7.670 7.490 9.490 ;
      RECT 9.170 7.670 10.490 7.990 ;
      RECT 11.670 7.670 11.990 8.170 ;
      RECT 12.670 7.670 12.990 8.990 ;
      RECT 15.170 7.670 15.490 8.490 ;
      RECT 15.490 7.670 16.490 7.990 ;
      RECT 9.170 7.990 9.490 9.990 ;
      RECT 11.670 8.170 12.490 8.490 ;
      RECT 13.170 8.170 14.490 8.490 ;
      RECT 10.170 9.170 10.490 18.490 ;
      RECT 8.670 10.170 8.990 11.990 ;
      RECT 3.670 10.670 4.990 10.990 ;
      RECT 11.170 10.670 11.490 15.990 ;
      RECT 3.670 15.670 3.990 17.490 ;
      RECT 9.170 17.170 9.490 18.490 ;
      RECT 15.670 17.170 15.990 18.490 ;
  END
END dicml_latch_conventional

END LIBRARY
