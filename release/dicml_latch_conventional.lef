VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dicml_latch_conventional
  CLASS BLOCK ;
  FOREIGN dicml_latch_conventional 1.830 1.330 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.160 BY 11.660 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.245 7.170 3.565 7.490 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.565 7.170 4.885 7.490 ;
    END
  END DB
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 13.805 7.170 14.125 7.490 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 15.125 7.170 15.445 7.490 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.565 6.670 4.885 6.990 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.245 6.670 3.565 6.990 ;
    END
  END QB
  PIN IBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 19.260 6.670 19.580 6.990 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 7.665 9.170 7.985 9.490 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.925 3.670 2.245 3.990 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 27.995 0.495 ;
      RECT 0.165 0.495 0.495 11.165 ;
      RECT 27.665 0.495 27.995 11.495 ;
      RECT 8.615 2.485 8.785 6.215 ;
      RECT 9.085 2.485 9.255 6.215 ;
      RECT 9.935 2.485 10.105 6.215 ;
      RECT 10.405 2.485 10.575 6.215 ;
      RECT 11.255 2.485 11.425 6.215 ;
      RECT 11.725 2.485 11.895 6.215 ;
      RECT 12.575 2.485 12.745 6.215 ;
      RECT 13.045 2.485 13.215 6.215 ;
      RECT 19.175 3.495 19.345 6.205 ;
      RECT 19.995 3.495 20.165 6.205 ;
      RECT 20.845 3.495 21.015 6.205 ;
      RECT 21.665 3.495 21.835 6.205 ;
      RECT 22.485 3.495 22.655 6.205 ;
      RECT 23.305 3.495 23.475 6.205 ;
      RECT 24.125 3.495 24.295 6.205 ;
      RECT 24.975 3.495 25.145 6.205 ;
      RECT 25.795 3.495 25.965 6.205 ;
      RECT 2.015 4.280 2.185 6.310 ;
      RECT 2.485 4.280 2.655 6.310 ;
      RECT 3.335 4.280 3.505 6.310 ;
      RECT 3.805 4.280 3.975 6.310 ;
      RECT 4.655 4.280 4.825 6.310 ;
      RECT 5.125 4.280 5.295 6.310 ;
      RECT 5.975 4.280 6.145 6.310 ;
      RECT 6.445 4.280 6.615 6.310 ;
      RECT 7.295 4.280 7.465 6.310 ;
      RECT 7.765 4.280 7.935 6.310 ;
      RECT 13.895 4.280 14.065 6.310 ;
      RECT 14.365 4.280 14.535 6.310 ;
      RECT 15.215 4.280 15.385 6.310 ;
      RECT 15.685 4.280 15.855 6.310 ;
      RECT 16.535 4.280 16.705 6.310 ;
      RECT 17.005 4.280 17.175 6.310 ;
      RECT 17.855 4.280 18.025 6.310 ;
      RECT 18.325 4.280 18.495 6.310 ;
      RECT 2.170 6.500 2.500 6.830 ;
      RECT 3.490 6.500 3.820 6.830 ;
      RECT 4.810 6.500 5.140 6.830 ;
      RECT 6.130 6.500 6.460 6.830 ;
      RECT 7.450 6.500 7.780 6.830 ;
      RECT 8.770 6.500 9.100 6.830 ;
      RECT 10.090 6.500 10.420 6.830 ;
      RECT 11.410 6.500 11.740 6.830 ;
      RECT 12.730 6.500 13.060 6.830 ;
      RECT 14.050 6.500 14.380 6.830 ;
      RECT 15.370 6.500 15.700 6.830 ;
      RECT 16.690 6.500 17.020 6.830 ;
      RECT 18.010 6.500 18.340 6.830 ;
      RECT 19.505 6.500 19.835 6.830 ;
      RECT 22.815 6.500 23.145 6.830 ;
      RECT 25.305 6.500 25.635 6.830 ;
      RECT 2.250 6.830 2.420 7.165 ;
      RECT 3.570 6.830 3.740 7.165 ;
      RECT 4.890 6.830 5.060 7.165 ;
      RECT 6.210 6.830 6.380 7.165 ;
      RECT 7.530 6.830 7.700 7.165 ;
      RECT 8.850 6.830 9.020 7.165 ;
      RECT 10.170 6.830 10.340 7.165 ;
      RECT 11.490 6.830 11.660 7.165 ;
      RECT 12.810 6.830 12.980 7.165 ;
      RECT 14.130 6.830 14.300 7.165 ;
      RECT 15.450 6.830 15.620 7.165 ;
      RECT 16.770 6.830 16.940 7.165 ;
      RECT 18.090 6.830 18.260 7.165 ;
      RECT 19.585 6.830 19.755 7.165 ;
      RECT 22.895 6.830 23.065 7.165 ;
      RECT 25.385 6.830 25.555 7.165 ;
      RECT 2.170 7.165 2.500 7.495 ;
      RECT 3.490 7.165 3.820 7.495 ;
      RECT 4.810 7.165 5.140 7.495 ;
      RECT 6.130 7.165 6.460 7.495 ;
      RECT 7.450 7.165 7.780 7.495 ;
      RECT 8.770 7.165 9.100 7.495 ;
      RECT 10.090 7.165 10.420 7.495 ;
      RECT 11.410 7.165 11.740 7.495 ;
      RECT 12.730 7.165 13.060 7.495 ;
      RECT 14.050 7.165 14.380 7.495 ;
      RECT 15.370 7.165 15.700 7.495 ;
      RECT 16.690 7.165 17.020 7.495 ;
      RECT 18.010 7.165 18.340 7.495 ;
      RECT 19.505 7.165 19.835 7.495 ;
      RECT 22.815 7.165 23.145 7.495 ;
      RECT 25.305 7.165 25.635 7.495 ;
      RECT 2.030 8.985 4.190 9.675 ;
      RECT 7.630 8.985 9.790 9.675 ;
      RECT 10.560 8.985 12.720 9.675 ;
      RECT 16.160 8.985 18.320 9.675 ;
      RECT 0.165 11.165 27.665 11.495 ;
    LAYER met1 ;
      RECT 0.170 0.170 27.990 0.490 ;
      RECT 0.170 0.490 0.490 11.170 ;
      RECT 27.670 0.490 27.990 11.490 ;
      RECT 7.670 0.670 14.490 0.990 ;
      RECT 10.170 1.170 11.490 1.490 ;
      RECT 10.170 1.490 10.490 1.670 ;
      RECT 11.170 1.490 11.490 1.670 ;
      RECT 8.525 1.670 10.665 1.990 ;
      RECT 11.165 1.670 15.490 1.990 ;
      RECT 8.585 1.990 8.815 6.115 ;
      RECT 9.905 1.990 10.135 6.115 ;
      RECT 11.225 1.990 11.455 6.115 ;
      RECT 12.545 1.990 12.775 6.115 ;
      RECT 18.170 2.170 21.990 2.490 ;
      RECT 9.055 2.585 9.285 6.670 ;
      RECT 10.375 2.585 10.605 6.670 ;
      RECT 11.695 2.585 11.925 6.670 ;
      RECT 13.015 2.585 13.245 6.670 ;
      RECT 14.170 2.670 17.990 2.990 ;
      RECT 19.145 2.670 20.080 2.990 ;
      RECT 20.815 2.670 25.880 2.990 ;
      RECT 19.145 2.990 19.375 6.255 ;
      RECT 20.815 2.990 21.045 6.255 ;
      RECT 22.455 2.990 22.685 6.255 ;
      RECT 24.095 2.990 24.325 6.255 ;
      RECT 24.945 2.990 25.175 6.670 ;
      RECT 3.670 3.170 4.990 3.490 ;
      RECT 14.170 3.170 15.490 3.490 ;
      RECT 19.965 3.445 20.195 6.670 ;
      RECT 21.635 3.445 21.865 6.670 ;
      RECT 23.275 3.445 23.505 6.670 ;
      RECT 25.765 3.445 25.995 6.670 ;
      RECT 3.670 3.490 3.990 3.670 ;
      RECT 4.670 3.490 4.990 3.670 ;
      RECT 14.170 3.490 14.490 3.670 ;
      RECT 15.170 3.490 15.490 3.670 ;
      RECT 0.490 3.670 1.925 3.990 ;
      RECT 2.245 3.670 2.745 3.990 ;
      RECT 3.245 3.670 4.065 3.990 ;
      RECT 4.565 3.670 8.025 3.990 ;
      RECT 13.805 3.670 14.625 3.990 ;
      RECT 15.125 3.670 18.585 3.990 ;
      RECT 1.985 3.990 2.215 6.670 ;
      RECT 3.305 3.990 3.535 6.340 ;
      RECT 4.625 3.990 4.855 6.340 ;
      RECT 5.945 3.990 6.175 6.340 ;
      RECT 7.265 3.990 7.495 6.340 ;
      RECT 13.865 3.990 14.095 6.340 ;
      RECT 15.185 3.990 15.415 6.340 ;
      RECT 16.505 3.990 16.735 6.340 ;
      RECT 17.825 3.990 18.055 6.340 ;
      RECT 2.455 4.250 2.685 6.670 ;
      RECT 3.775 4.250 4.005 6.670 ;
      RECT 5.095 4.250 5.325 6.670 ;
      RECT 6.415 4.250 6.645 6.670 ;
      RECT 7.735 4.250 7.965 6.670 ;
      RECT 14.335 4.250 14.565 6.670 ;
      RECT 15.655 4.250 15.885 6.670 ;
      RECT 16.975 4.250 17.205 6.670 ;
      RECT 18.295 4.250 18.525 6.670 ;
      RECT 1.925 6.670 2.745 6.990 ;
      RECT 3.565 6.670 4.065 6.990 ;
      RECT 4.885 6.670 6.990 6.990 ;
      RECT 7.170 6.670 8.025 6.990 ;
      RECT 8.525 6.670 9.345 6.990 ;
      RECT 9.845 6.670 10.665 6.990 ;
      RECT 11.165 6.670 11.985 6.990 ;
      RECT 12.170 6.670 13.305 6.990 ;
      RECT 13.805 6.670 14.625 6.990 ;
      RECT 15.125 6.670 17.265 6.990 ;
      RECT 17.670 6.670 18.585 6.990 ;
      RECT 19.580 6.670 20.195 6.990 ;
      RECT 21.635 6.670 23.505 6.990 ;
      RECT 24.945 6.670 27.670 6.990 ;
      RECT 1.985 6.990 2.215 7.170 ;
      RECT 19.670 6.990 19.990 7.170 ;
      RECT 24.945 6.990 25.175 7.490 ;
      RECT 1.925 7.170 2.745 7.490 ;
      RECT 3.565 7.170 4.065 7.490 ;
      RECT 4.885 7.170 6.705 7.490 ;
      RECT 7.205 7.170 8.025 7.490 ;
      RECT 8.525 7.170 9.345 7.490 ;
      RECT 9.670 7.170 10.665 7.490 ;
      RECT 11.165 7.170 11.990 7.490 ;
      RECT 12.485 7.170 13.305 7.490 ;
      RECT 14.125 7.170 14.625 7.490 ;
      RECT 15.445 7.170 17.265 7.490 ;
      RECT 17.765 7.170 18.585 7.490 ;
      RECT 19.145 7.170 24.325 7.490 ;
      RECT 25.175 7.170 25.995 7.490 ;
      RECT 3.670 7.490 3.990 7.670 ;
      RECT 7.670 7.490 7.990 7.990 ;
      RECT 8.670 7.490 8.990 7.670 ;
      RECT 12.670 7.490 12.990 7.990 ;
      RECT 14.170 7.490 14.490 7.670 ;
      RECT 18.170 7.490 18.490 7.990 ;
      RECT 3.670 7.670 7.670 7.990 ;
      RECT 8.670 7.670 8.990 8.490 ;
      RECT 8.990 7.670 12.670 7.990 ;
      RECT 14.170 7.670 18.170 7.990 ;
      RECT 3.670 8.170 6.170 8.490 ;
      RECT 6.170 8.170 6.490 8.990 ;
      RECT 6.670 8.170 8.670 8.490 ;
      RECT 9.670 8.170 16.990 8.490 ;
      RECT 6.490 8.670 7.490 8.990 ;
      RECT 2.065 9.035 4.155 9.625 ;
      RECT 7.665 9.035 9.755 9.170 ;
      RECT 10.595 9.035 12.685 9.625 ;
      RECT 16.195 9.035 18.285 9.625 ;
      RECT 7.985 9.170 9.990 9.490 ;
      RECT 7.665 9.490 9.755 9.625 ;
      RECT 0.170 11.170 27.670 11.490 ;
    LAYER met2 ;
      RECT 19.170 0.170 19.490 2.990 ;
      RECT 7.670 0.670 7.990 3.990 ;
      RECT 14.170 0.670 14.490 6.990 ;
      RECT 15.170 1.670 15.490 6.990 ;
      RECT 18.170 2.170 18.490 3.990 ;
      RECT 21.670 2.170 21.990 6.990 ;
      RECT 17.670 2.670 17.990 6.990 ;
      RECT 9.670 6.170 11.670 6.490 ;
      RECT 11.670 6.170 11.990 7.490 ;
      RECT 9.670 6.490 9.990 7.490 ;
      RECT 3.670 6.670 3.990 9.490 ;
      RECT 6.670 6.670 6.990 8.490 ;
      RECT 7.170 6.670 7.490 8.990 ;
      RECT 7.670 6.670 8.670 6.990 ;
      RECT 8.670 6.670 8.990 7.170 ;
      RECT 10.170 6.670 10.490 7.990 ;
      RECT 11.170 6.670 11.490 9.490 ;
      RECT 11.990 6.670 12.490 6.990 ;
      RECT 8.670 7.170 9.670 7.490 ;
      RECT 9.670 8.170 9.990 9.490 ;
      RECT 16.670 8.170 16.990 9.490 ;
  END
END dicml_latch_conventional

END LIBRARY
