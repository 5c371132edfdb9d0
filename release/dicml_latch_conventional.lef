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
  SIZE 13.660 BY 27.660 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.880 21.670 10.200 21.990 ;
    END
  END D
  PIN DB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.985 22.170 7.305 22.490 ;
    END
  END DB
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 4.825 16.670 5.145 16.990 ;
    END
  END CK
  PIN CKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 8.015 16.670 8.335 16.990 ;
    END
  END CKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.280 21.670 5.600 21.990 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.125 21.670 4.445 21.990 ;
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
        RECT 10.115 24.170 10.435 24.490 ;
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
      RECT 0.165 0.495 0.495 27.165 ;
      RECT 13.165 0.495 13.495 27.165 ;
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
      RECT 2.620 10.585 4.400 10.915 ;
      RECT 4.400 10.585 4.570 12.010 ;
      RECT 9.090 10.855 10.870 11.185 ;
      RECT 10.870 10.855 11.040 12.010 ;
      RECT 2.620 10.915 2.790 12.010 ;
      RECT 9.090 11.185 9.260 12.010 ;
      RECT 6.180 11.340 6.350 12.415 ;
      RECT 7.310 11.680 7.480 12.415 ;
      RECT 5.210 12.225 5.540 12.555 ;
      RECT 8.120 12.245 8.450 12.625 ;
      RECT 3.730 13.745 3.900 13.805 ;
      RECT 4.160 13.745 4.330 16.510 ;
      RECT 6.315 13.745 6.485 16.510 ;
      RECT 7.175 13.745 7.345 16.510 ;
      RECT 9.330 13.745 9.500 13.805 ;
      RECT 9.760 13.745 9.930 16.510 ;
      RECT 3.730 13.805 4.160 14.135 ;
      RECT 7.965 13.805 8.295 16.915 ;
      RECT 9.330 13.805 9.760 14.135 ;
      RECT 3.730 14.135 3.900 16.510 ;
      RECT 9.330 14.135 9.500 16.510 ;
      RECT 5.885 14.480 6.055 16.915 ;
      RECT 6.745 14.480 6.915 17.415 ;
      RECT 7.605 14.480 7.775 16.915 ;
      RECT 5.365 16.745 5.695 17.185 ;
      RECT 1.865 18.745 2.465 19.075 ;
      RECT 4.020 18.745 4.190 21.510 ;
      RECT 4.880 18.745 5.050 21.510 ;
      RECT 5.740 18.745 5.910 21.510 ;
      RECT 11.195 19.040 11.795 19.370 ;
      RECT 1.865 19.075 2.035 21.510 ;
      RECT 2.295 19.075 2.465 21.510 ;
      RECT 7.750 19.245 7.920 21.510 ;
      RECT 8.610 19.245 8.780 21.510 ;
      RECT 9.470 19.245 9.640 21.510 ;
      RECT 11.195 19.370 11.365 21.510 ;
      RECT 11.625 19.370 11.795 21.510 ;
      RECT 4.450 19.480 4.620 21.915 ;
      RECT 5.310 19.480 5.480 21.915 ;
      RECT 8.180 19.820 8.350 21.915 ;
      RECT 9.040 19.820 9.210 21.915 ;
      RECT 3.500 21.710 3.830 22.040 ;
      RECT 6.100 21.710 6.430 22.415 ;
      RECT 9.830 21.745 10.160 22.085 ;
      RECT 7.230 21.755 7.560 22.415 ;
      RECT 4.230 23.985 6.390 24.675 ;
      RECT 10.080 23.985 12.240 24.675 ;
      RECT 4.230 25.485 6.390 26.175 ;
      RECT 10.080 25.485 12.240 26.175 ;
      RECT 0.165 27.165 13.495 27.495 ;
    LAYER met1 ;
      RECT 0.170 0.170 13.490 0.490 ;
      RECT 0.170 0.490 0.490 1.260 ;
      RECT 13.170 0.490 13.490 27.170 ;
      RECT 1.170 1.170 1.375 1.490 ;
      RECT 1.695 1.170 12.285 1.490 ;
      RECT 0.170 1.260 1.170 1.400 ;
      RECT 0.170 1.400 0.490 10.260 ;
      RECT 4.935 8.670 8.725 8.990 ;
      RECT 7.630 9.170 8.130 9.490 ;
      RECT 0.170 10.260 2.760 10.400 ;
      RECT 2.760 10.260 2.900 10.670 ;
      RECT 0.170 10.400 0.490 13.260 ;
      RECT 2.590 10.670 4.600 10.990 ;
      RECT 5.170 10.670 5.490 10.760 ;
      RECT 7.670 10.670 7.990 10.990 ;
      RECT 5.170 10.760 7.670 10.900 ;
      RECT 5.170 10.900 5.490 10.990 ;
      RECT 9.060 11.170 11.070 11.490 ;
      RECT 10.760 11.490 10.900 11.760 ;
      RECT 10.760 11.760 13.170 11.900 ;
      RECT 4.670 12.170 5.490 12.490 ;
      RECT 5.670 12.170 6.675 12.490 ;
      RECT 6.985 12.170 7.990 12.490 ;
      RECT 8.170 12.170 8.990 12.490 ;
      RECT 5.760 12.490 5.900 12.900 ;
      RECT 7.760 12.490 7.900 12.760 ;
      RECT 4.670 12.670 4.990 12.760 ;
      RECT 8.170 12.670 8.490 12.990 ;
      RECT 4.670 12.760 4.990 12.990 ;
      RECT 4.990 12.760 5.760 12.900 ;
      RECT 7.760 12.760 8.170 12.900 ;
      RECT 0.170 13.260 3.760 13.400 ;
      RECT 3.760 13.260 3.900 13.670 ;
      RECT 9.760 13.260 13.170 13.400 ;
      RECT 0.170 13.400 0.490 18.760 ;
      RECT 9.760 13.400 9.900 13.670 ;
      RECT 3.620 13.670 4.440 13.990 ;
      RECT 6.285 13.670 7.375 13.990 ;
      RECT 9.220 13.670 10.040 13.990 ;
      RECT 8.170 16.170 8.490 16.490 ;
      RECT 7.260 16.260 8.170 16.400 ;
      RECT 7.260 16.400 7.400 16.670 ;
      RECT 5.145 16.670 5.645 16.990 ;
      RECT 5.855 16.670 7.805 16.990 ;
      RECT 8.335 16.670 8.835 16.990 ;
      RECT 6.420 17.170 7.240 17.490 ;
      RECT 6.760 17.490 6.900 17.900 ;
      RECT 4.670 17.670 4.990 17.760 ;
      RECT 4.670 17.760 4.990 17.990 ;
      RECT 4.990 17.760 6.760 17.900 ;
      RECT 1.670 18.670 2.575 18.990 ;
      RECT 3.990 18.670 5.940 18.990 ;
      RECT 0.170 18.760 1.670 18.900 ;
      RECT 0.170 18.900 0.490 27.170 ;
      RECT 7.720 19.170 9.670 19.490 ;
      RECT 11.085 19.170 11.990 19.260 ;
      RECT 11.085 19.260 13.170 19.400 ;
      RECT 11.085 19.400 11.990 19.490 ;
      RECT 2.760 20.760 5.760 20.900 ;
      RECT 5.760 20.760 5.900 21.400 ;
      RECT 2.760 20.900 2.900 21.670 ;
      RECT 5.900 21.260 7.760 21.400 ;
      RECT 7.760 21.260 7.900 21.670 ;
      RECT 5.760 21.400 5.900 21.670 ;
      RECT 2.670 21.670 3.780 21.990 ;
      RECT 4.445 21.670 4.945 21.990 ;
      RECT 5.600 21.670 6.100 21.990 ;
      RECT 7.560 21.670 8.380 21.990 ;
      RECT 8.715 21.670 9.535 21.990 ;
      RECT 10.200 21.670 10.700 21.990 ;
      RECT 5.855 22.170 6.675 22.490 ;
      RECT 7.305 22.170 7.805 22.490 ;
      RECT 6.260 22.490 6.400 22.760 ;
      RECT 4.170 22.670 4.490 22.760 ;
      RECT 9.170 22.670 9.490 22.990 ;
      RECT 4.170 22.760 9.170 22.900 ;
      RECT 4.170 22.900 4.490 22.990 ;
      RECT 4.265 24.035 6.355 24.625 ;
      RECT 10.115 24.035 12.205 24.170 ;
      RECT 4.170 24.170 4.265 24.490 ;
      RECT 10.435 24.170 12.205 24.490 ;
      RECT 10.115 24.490 12.205 24.625 ;
      RECT 4.265 25.535 6.355 26.125 ;
      RECT 10.115 25.535 12.205 26.125 ;
      RECT 2.670 25.670 2.990 25.760 ;
      RECT 4.170 25.670 4.265 25.990 ;
      RECT 2.670 25.760 4.170 25.900 ;
      RECT 2.670 25.900 2.990 25.990 ;
      RECT 0.170 27.170 13.490 27.490 ;
    LAYER met2 ;
      RECT 6.670 8.670 6.990 8.990 ;
      RECT 6.760 8.990 6.900 13.670 ;
      RECT 7.670 9.170 7.990 9.490 ;
      RECT 7.760 9.490 7.900 10.670 ;
      RECT 5.170 10.670 5.490 10.990 ;
      RECT 7.670 10.670 7.990 10.990 ;
      RECT 5.260 10.990 5.400 12.170 ;
      RECT 7.760 10.990 7.900 12.260 ;
      RECT 5.170 12.170 5.490 12.490 ;
      RECT 8.170 12.170 8.490 12.490 ;
      RECT 7.760 12.260 8.170 12.400 ;
      RECT 4.670 12.670 4.990 12.990 ;
      RECT 8.170 12.670 8.490 12.990 ;
      RECT 4.760 12.990 4.900 17.670 ;
      RECT 8.260 12.990 8.400 16.170 ;
      RECT 6.670 13.670 6.990 13.990 ;
      RECT 8.170 16.170 8.490 16.490 ;
      RECT 8.260 16.490 8.400 19.170 ;
      RECT 4.670 17.670 4.990 17.990 ;
      RECT 4.760 17.990 4.900 18.670 ;
      RECT 4.670 18.670 4.990 18.990 ;
      RECT 8.170 19.170 8.490 19.490 ;
      RECT 2.670 21.670 2.990 21.990 ;
      RECT 4.170 21.670 4.490 21.990 ;
      RECT 9.170 21.670 9.490 21.990 ;
      RECT 2.760 21.990 2.900 25.670 ;
      RECT 4.260 21.990 4.400 22.670 ;
      RECT 9.260 21.990 9.400 22.670 ;
      RECT 4.170 22.670 4.490 22.990 ;
      RECT 9.170 22.670 9.490 22.990 ;
      RECT 4.260 22.990 4.400 24.170 ;
      RECT 4.170 24.170 4.490 24.490 ;
      RECT 10.170 24.170 10.490 24.490 ;
      RECT 10.260 24.490 10.400 25.670 ;
      RECT 2.670 25.670 2.990 25.990 ;
      RECT 10.170 25.670 10.490 25.990 ;
  END
END dicml_latch_conventional

END LIBRARY
