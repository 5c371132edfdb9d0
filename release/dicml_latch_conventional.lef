VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dicml_latch_conventional
  CLASS BLOCK ;
  FOREIGN dicml_latch_conventional 6.830 0.830 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.660 BY 25.160 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.960 18.170 3.280 18.490 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.855 18.670 6.175 18.990 ;
    END
  END DB
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 3.190 13.670 3.510 13.990 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 6.380 13.670 6.700 13.990 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.280 18.170 5.600 18.490 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.125 18.170 4.445 18.490 ;
    END
  END QB
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 7.310 9.170 7.630 9.490 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 1.455 21.670 1.775 21.990 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 1.375 1.170 1.695 1.490 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.165 0.165 13.495 0.495 ;
      RECT 0.165 0.495 0.495 24.665 ;
      RECT 13.165 0.495 13.495 24.665 ;
      RECT 1.405 1.245 1.575 1.345 ;
      RECT 3.185 1.245 3.355 8.510 ;
      RECT 6.745 1.245 6.915 8.510 ;
      RECT 10.305 1.245 10.475 1.345 ;
      RECT 12.085 1.245 12.255 8.510 ;
      RECT 1.405 1.345 3.185 1.675 ;
      RECT 10.305 1.345 12.085 1.675 ;
      RECT 1.405 1.675 1.575 8.510 ;
      RECT 10.305 1.675 10.475 8.510 ;
      RECT 4.965 2.060 5.135 8.915 ;
      RECT 8.525 2.060 8.695 8.915 ;
      RECT 7.555 8.700 7.885 9.415 ;
      RECT 2.095 10.745 2.265 10.805 ;
      RECT 2.525 10.745 2.695 13.510 ;
      RECT 4.680 10.745 4.850 13.510 ;
      RECT 5.540 10.745 5.710 13.510 ;
      RECT 2.095 10.805 2.525 11.135 ;
      RECT 6.330 10.805 6.660 13.915 ;
      RECT 9.615 11.085 11.395 11.415 ;
      RECT 11.395 11.085 11.565 12.510 ;
      RECT 2.095 11.135 2.265 13.510 ;
      RECT 9.615 11.415 9.785 12.510 ;
      RECT 4.250 11.480 4.420 13.915 ;
      RECT 5.110 11.480 5.280 14.415 ;
      RECT 5.970 11.480 6.140 13.915 ;
      RECT 7.835 11.840 8.005 12.915 ;
      RECT 8.645 12.725 8.975 13.055 ;
      RECT 3.730 13.745 4.060 14.185 ;
      RECT 7.750 15.745 7.920 19.010 ;
      RECT 8.610 15.745 8.780 19.010 ;
      RECT 9.470 15.745 9.640 19.010 ;
      RECT 11.195 15.745 11.365 15.885 ;
      RECT 11.625 15.745 11.795 19.010 ;
      RECT 11.195 15.885 11.625 16.215 ;
      RECT 1.865 15.895 2.465 16.225 ;
      RECT 11.195 16.215 11.365 19.010 ;
      RECT 1.865 16.225 2.035 18.010 ;
      RECT 2.295 16.225 2.465 18.010 ;
      RECT 4.020 16.245 4.190 18.010 ;
      RECT 4.880 16.245 5.050 18.010 ;
      RECT 5.740 16.245 5.910 18.010 ;
      RECT 8.180 16.640 8.350 19.415 ;
      RECT 9.040 16.640 9.210 19.415 ;
      RECT 4.450 16.660 4.620 18.415 ;
      RECT 5.310 16.660 5.480 18.415 ;
      RECT 3.500 18.235 3.830 18.565 ;
      RECT 6.100 18.235 6.430 18.915 ;
      RECT 7.230 19.225 7.560 19.915 ;
      RECT 9.830 19.225 10.160 19.555 ;
      RECT 1.420 21.485 3.580 22.175 ;
      RECT 7.270 21.485 9.430 22.175 ;
      RECT 1.420 22.985 3.580 23.675 ;
      RECT 7.270 22.985 9.430 23.675 ;
      RECT 0.165 24.665 13.495 24.995 ;
    LAYER met1 ;
      RECT 0.170 0.170 13.490 0.490 ;
      RECT 0.170 0.490 0.490 24.670 ;
      RECT 13.170 0.490 13.490 24.670 ;
      RECT 0.490 1.170 1.375 1.490 ;
      RECT 1.695 1.170 12.285 1.490 ;
      RECT 4.935 8.670 8.725 8.990 ;
      RECT 7.630 9.170 8.130 9.490 ;
      RECT 7.670 9.490 7.990 9.990 ;
      RECT 7.990 9.670 9.490 9.990 ;
      RECT 0.490 10.670 2.805 10.990 ;
      RECT 4.650 10.670 5.740 10.990 ;
      RECT 11.170 10.670 13.170 10.990 ;
      RECT 11.170 10.990 11.490 11.170 ;
      RECT 9.585 11.170 11.595 11.490 ;
      RECT 7.510 12.670 8.330 12.990 ;
      RECT 8.695 12.670 9.515 12.990 ;
      RECT 3.510 13.670 4.010 13.990 ;
      RECT 4.220 13.670 6.170 13.990 ;
      RECT 6.700 13.670 7.200 13.990 ;
      RECT 4.785 14.170 5.605 14.490 ;
      RECT 5.170 14.490 5.490 14.990 ;
      RECT 5.490 14.670 8.170 14.990 ;
      RECT 8.170 14.670 8.490 15.670 ;
      RECT 7.720 15.670 9.670 15.990 ;
      RECT 11.085 15.670 13.170 15.990 ;
      RECT 0.490 16.170 2.575 16.490 ;
      RECT 3.990 16.170 5.940 16.490 ;
      RECT 5.670 17.670 5.990 18.170 ;
      RECT 5.990 17.670 10.490 17.990 ;
      RECT 3.280 18.170 3.780 18.490 ;
      RECT 4.445 18.170 4.945 18.490 ;
      RECT 5.600 18.170 6.100 18.490 ;
      RECT 6.175 18.670 6.675 18.990 ;
      RECT 7.560 19.170 8.380 19.490 ;
      RECT 8.715 19.170 9.535 19.490 ;
      RECT 9.880 19.170 10.700 19.490 ;
      RECT 9.170 19.490 9.490 19.990 ;
      RECT 4.170 19.670 9.170 19.990 ;
      RECT 1.455 21.535 3.545 21.670 ;
      RECT 7.305 21.535 9.395 22.125 ;
      RECT 1.775 21.670 3.545 21.990 ;
      RECT 1.455 21.990 3.545 22.125 ;
      RECT 1.455 23.035 3.545 23.625 ;
      RECT 7.305 23.035 9.395 23.625 ;
      RECT 9.395 23.170 10.490 23.490 ;
      RECT 0.170 24.670 13.490 24.990 ;
    LAYER met2 ;
      RECT 5.170 8.670 5.490 10.990 ;
      RECT 9.170 9.670 9.490 12.990 ;
      RECT 7.670 12.670 7.990 14.990 ;
      RECT 4.670 13.670 4.990 16.490 ;
      RECT 7.670 17.670 7.990 19.490 ;
      RECT 10.170 17.670 10.490 23.490 ;
      RECT 4.170 18.170 4.490 19.990 ;
      RECT 7.670 19.670 7.990 21.990 ;
      RECT 1.670 21.670 1.990 23.490 ;
  END
END dicml_latch_conventional

END LIBRARY
