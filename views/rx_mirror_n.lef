VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO rx_mirror_n
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 45.340 BY 13.740 ;
    PIN REF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.845 5.145 4.245 9.995 ; 
        END 
    END REF 
    PIN OUT1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 4.445 41.595 4.845 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 3.745 41.595 4.145 ; 
        END 
    END OUT2 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 5.845 41.595 6.245 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.835 2.835 42.505 3.245 ; 
        END 
    END B 
    PIN NW 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.715 1.715 43.625 2.125 ; 
        END 
    END NW 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 45.215 0.535 ; 
        END 
    END SUB 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 45.215 0.535 ; 
            RECT 0.125 0.535 0.535 13.205 ; 
            RECT 0.125 13.205 45.215 13.615 ; 
            RECT 1.715 1.715 43.625 2.125 ; 
            RECT 1.715 2.125 2.125 11.615 ; 
            RECT 1.715 11.615 43.625 12.025 ; 
            RECT 2.835 2.835 42.505 3.245 ; 
            RECT 2.835 3.245 3.245 10.495 ; 
            RECT 2.835 10.495 42.505 10.905 ; 
            RECT 4.735 6.660 4.905 8.690 ; 
            RECT 4.735 6.660 4.905 9.295 ; 
            RECT 4.735 8.895 5.330 9.295 ; 
            RECT 5.160 8.895 5.330 9.295 ; 
            RECT 5.585 6.660 5.755 8.690 ; 
            RECT 6.010 8.895 6.180 9.295 ; 
            RECT 6.435 6.660 6.605 8.690 ; 
            RECT 6.860 8.895 7.030 9.295 ; 
            RECT 7.285 6.660 7.455 8.690 ; 
            RECT 7.710 8.895 7.880 9.295 ; 
            RECT 8.135 6.660 8.305 8.690 ; 
            RECT 8.560 8.895 8.730 9.295 ; 
            RECT 8.985 6.660 9.155 8.690 ; 
            RECT 9.410 8.895 9.580 9.295 ; 
            RECT 9.835 6.660 10.005 8.690 ; 
            RECT 10.260 8.895 10.430 9.295 ; 
            RECT 10.685 6.660 10.855 8.690 ; 
            RECT 11.110 8.895 11.280 9.295 ; 
            RECT 11.535 6.660 11.705 8.690 ; 
            RECT 11.960 8.895 12.130 9.295 ; 
            RECT 12.385 6.660 12.555 8.690 ; 
            RECT 12.810 8.895 12.980 9.295 ; 
            RECT 13.235 6.660 13.405 8.690 ; 
            RECT 13.660 8.895 13.830 9.295 ; 
            RECT 14.085 6.660 14.255 8.690 ; 
            RECT 14.510 8.895 14.680 9.295 ; 
            RECT 14.935 6.660 15.105 8.690 ; 
            RECT 15.360 8.895 15.530 9.295 ; 
            RECT 15.785 6.660 15.955 8.690 ; 
            RECT 16.210 8.895 16.380 9.295 ; 
            RECT 16.635 6.660 16.805 8.690 ; 
            RECT 17.060 8.895 17.230 9.295 ; 
            RECT 17.485 6.660 17.655 8.690 ; 
            RECT 17.910 8.895 18.080 9.295 ; 
            RECT 18.335 6.660 18.505 8.690 ; 
            RECT 18.760 8.895 18.930 9.295 ; 
            RECT 19.185 6.660 19.355 8.690 ; 
            RECT 19.610 8.895 19.780 9.295 ; 
            RECT 20.035 6.660 20.205 8.690 ; 
            RECT 20.460 8.895 20.630 9.295 ; 
            RECT 20.885 6.660 21.055 8.690 ; 
            RECT 21.310 8.895 21.480 9.295 ; 
            RECT 21.735 6.660 21.905 8.690 ; 
            RECT 22.160 8.895 22.330 9.295 ; 
            RECT 22.585 6.660 22.755 8.690 ; 
            RECT 23.010 8.895 23.180 9.295 ; 
            RECT 23.435 6.660 23.605 8.690 ; 
            RECT 23.860 8.895 24.030 9.295 ; 
            RECT 24.285 6.660 24.455 8.690 ; 
            RECT 24.710 8.895 24.880 9.295 ; 
            RECT 25.135 6.660 25.305 8.690 ; 
            RECT 25.560 8.895 25.730 9.295 ; 
            RECT 25.985 6.660 26.155 8.690 ; 
            RECT 26.410 8.895 26.580 9.295 ; 
            RECT 26.835 6.660 27.005 8.690 ; 
            RECT 27.260 8.895 27.430 9.295 ; 
            RECT 27.685 6.660 27.855 8.690 ; 
            RECT 28.110 8.895 28.280 9.295 ; 
            RECT 28.535 6.660 28.705 8.690 ; 
            RECT 28.960 8.895 29.130 9.295 ; 
            RECT 29.385 6.660 29.555 8.690 ; 
            RECT 29.810 8.895 29.980 9.295 ; 
            RECT 30.235 6.660 30.405 8.690 ; 
            RECT 30.660 8.895 30.830 9.295 ; 
            RECT 31.085 6.660 31.255 8.690 ; 
            RECT 31.510 8.895 31.680 9.295 ; 
            RECT 31.935 6.660 32.105 8.690 ; 
            RECT 32.360 8.895 32.530 9.295 ; 
            RECT 32.785 6.660 32.955 8.690 ; 
            RECT 33.210 8.895 33.380 9.295 ; 
            RECT 33.635 6.660 33.805 8.690 ; 
            RECT 34.060 8.895 34.230 9.295 ; 
            RECT 34.485 6.660 34.655 8.690 ; 
            RECT 34.910 8.895 35.080 9.295 ; 
            RECT 35.335 6.660 35.505 8.690 ; 
            RECT 35.760 8.895 35.930 9.295 ; 
            RECT 36.185 6.660 36.355 8.690 ; 
            RECT 36.610 8.895 36.780 9.295 ; 
            RECT 37.035 6.660 37.205 8.690 ; 
            RECT 37.460 8.895 37.630 9.295 ; 
            RECT 37.885 6.660 38.055 8.690 ; 
            RECT 38.310 8.895 38.480 9.295 ; 
            RECT 38.735 6.660 38.905 8.690 ; 
            RECT 39.160 8.895 39.330 9.295 ; 
            RECT 39.585 6.660 39.755 8.690 ; 
            RECT 40.010 8.895 40.180 9.295 ; 
            RECT 40.010 8.895 40.605 9.295 ; 
            RECT 40.435 6.660 40.605 8.690 ; 
            RECT 40.435 6.660 40.605 9.295 ; 
            RECT 42.095 3.245 42.505 10.495 ; 
            RECT 43.215 2.125 43.625 11.615 ; 
            RECT 44.805 0.535 45.215 13.205 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 13.205 ; 
            RECT 0.125 13.205 45.215 13.615 ; 
            RECT 1.715 2.125 2.125 11.615 ; 
            RECT 1.715 11.615 43.625 12.025 ; 
            RECT 2.835 3.245 3.245 10.495 ; 
            RECT 2.835 10.495 42.505 10.905 ; 
            RECT 4.690 5.845 4.950 8.720 ; 
            RECT 4.690 6.630 4.950 8.720 ; 
            RECT 5.540 5.845 5.800 8.720 ; 
            RECT 5.540 6.630 5.800 8.720 ; 
            RECT 5.965 8.915 6.225 9.205 ; 
            RECT 5.965 8.915 6.225 9.995 ; 
            RECT 6.390 3.745 6.650 8.720 ; 
            RECT 6.390 6.630 6.650 8.720 ; 
            RECT 6.815 8.915 7.075 9.205 ; 
            RECT 6.815 8.915 7.075 9.995 ; 
            RECT 7.240 5.845 7.500 8.720 ; 
            RECT 7.240 6.630 7.500 8.720 ; 
            RECT 7.665 8.915 7.925 9.205 ; 
            RECT 7.665 8.915 7.925 9.995 ; 
            RECT 8.090 3.745 8.350 8.720 ; 
            RECT 8.090 6.630 8.350 8.720 ; 
            RECT 8.515 8.915 8.775 9.205 ; 
            RECT 8.515 8.915 8.775 9.995 ; 
            RECT 8.940 5.845 9.200 8.720 ; 
            RECT 8.940 6.630 9.200 8.720 ; 
            RECT 9.365 8.915 9.625 9.205 ; 
            RECT 9.365 8.915 9.625 9.995 ; 
            RECT 9.790 3.745 10.050 8.720 ; 
            RECT 9.790 6.630 10.050 8.720 ; 
            RECT 10.215 8.915 10.475 9.205 ; 
            RECT 10.215 8.915 10.475 9.995 ; 
            RECT 10.640 5.845 10.900 8.720 ; 
            RECT 10.640 6.630 10.900 8.720 ; 
            RECT 11.065 8.915 11.325 9.205 ; 
            RECT 11.065 8.915 11.325 9.995 ; 
            RECT 11.490 5.145 11.750 8.720 ; 
            RECT 11.490 6.630 11.750 8.720 ; 
            RECT 11.915 8.915 12.175 9.205 ; 
            RECT 11.915 8.915 12.175 9.995 ; 
            RECT 12.340 5.845 12.600 8.720 ; 
            RECT 12.340 6.630 12.600 8.720 ; 
            RECT 12.765 8.915 13.025 9.205 ; 
            RECT 12.765 8.915 13.025 9.995 ; 
            RECT 13.190 3.745 13.450 8.720 ; 
            RECT 13.190 6.630 13.450 8.720 ; 
            RECT 13.615 8.915 13.875 9.205 ; 
            RECT 13.615 8.915 13.875 9.995 ; 
            RECT 14.040 5.845 14.300 8.720 ; 
            RECT 14.040 6.630 14.300 8.720 ; 
            RECT 14.465 8.915 14.725 9.205 ; 
            RECT 14.465 8.915 14.725 9.995 ; 
            RECT 14.890 3.745 15.150 8.720 ; 
            RECT 14.890 6.630 15.150 8.720 ; 
            RECT 15.315 8.915 15.575 9.205 ; 
            RECT 15.315 8.915 15.575 9.995 ; 
            RECT 15.740 5.845 16.000 8.720 ; 
            RECT 15.740 6.630 16.000 8.720 ; 
            RECT 16.165 8.915 16.425 9.205 ; 
            RECT 16.165 8.915 16.425 9.995 ; 
            RECT 16.590 4.445 16.850 8.720 ; 
            RECT 16.590 6.630 16.850 8.720 ; 
            RECT 17.015 8.915 17.275 9.205 ; 
            RECT 17.015 8.915 17.275 9.995 ; 
            RECT 17.440 5.845 17.700 8.720 ; 
            RECT 17.440 6.630 17.700 8.720 ; 
            RECT 17.865 8.915 18.125 9.205 ; 
            RECT 17.865 8.915 18.125 9.995 ; 
            RECT 18.290 3.745 18.550 8.720 ; 
            RECT 18.290 6.630 18.550 8.720 ; 
            RECT 18.715 8.915 18.975 9.205 ; 
            RECT 18.715 8.915 18.975 9.995 ; 
            RECT 19.140 5.845 19.400 8.720 ; 
            RECT 19.140 6.630 19.400 8.720 ; 
            RECT 19.565 8.915 19.825 9.205 ; 
            RECT 19.565 8.915 19.825 9.995 ; 
            RECT 19.990 3.745 20.250 8.720 ; 
            RECT 19.990 6.630 20.250 8.720 ; 
            RECT 20.415 8.915 20.675 9.205 ; 
            RECT 20.415 8.915 20.675 9.995 ; 
            RECT 20.840 5.845 21.100 8.720 ; 
            RECT 20.840 6.630 21.100 8.720 ; 
            RECT 21.265 8.915 21.525 9.205 ; 
            RECT 21.265 8.915 21.525 9.995 ; 
            RECT 21.690 3.745 21.950 8.720 ; 
            RECT 21.690 6.630 21.950 8.720 ; 
            RECT 22.115 8.915 22.375 9.205 ; 
            RECT 22.115 8.915 22.375 9.995 ; 
            RECT 22.540 5.845 22.800 8.720 ; 
            RECT 22.540 6.630 22.800 8.720 ; 
            RECT 22.965 8.915 23.225 9.205 ; 
            RECT 22.965 8.915 23.225 9.995 ; 
            RECT 23.390 3.745 23.650 8.720 ; 
            RECT 23.390 6.630 23.650 8.720 ; 
            RECT 23.815 8.915 24.075 9.205 ; 
            RECT 23.815 8.915 24.075 9.995 ; 
            RECT 24.240 5.845 24.500 8.720 ; 
            RECT 24.240 6.630 24.500 8.720 ; 
            RECT 24.665 8.915 24.925 9.205 ; 
            RECT 24.665 8.915 24.925 9.995 ; 
            RECT 25.090 3.745 25.350 8.720 ; 
            RECT 25.090 6.630 25.350 8.720 ; 
            RECT 25.515 8.915 25.775 9.205 ; 
            RECT 25.515 8.915 25.775 9.995 ; 
            RECT 25.940 5.845 26.200 8.720 ; 
            RECT 25.940 6.630 26.200 8.720 ; 
            RECT 26.365 8.915 26.625 9.205 ; 
            RECT 26.365 8.915 26.625 9.995 ; 
            RECT 26.790 3.745 27.050 8.720 ; 
            RECT 26.790 6.630 27.050 8.720 ; 
            RECT 27.215 8.915 27.475 9.205 ; 
            RECT 27.215 8.915 27.475 9.995 ; 
            RECT 27.640 5.845 27.900 8.720 ; 
            RECT 27.640 6.630 27.900 8.720 ; 
            RECT 28.065 8.915 28.325 9.205 ; 
            RECT 28.065 8.915 28.325 9.995 ; 
            RECT 28.490 4.445 28.750 8.720 ; 
            RECT 28.490 6.630 28.750 8.720 ; 
            RECT 28.915 8.915 29.175 9.205 ; 
            RECT 28.915 8.915 29.175 9.995 ; 
            RECT 29.340 5.845 29.600 8.720 ; 
            RECT 29.340 6.630 29.600 8.720 ; 
            RECT 29.765 8.915 30.025 9.205 ; 
            RECT 29.765 8.915 30.025 9.995 ; 
            RECT 30.190 3.745 30.450 8.720 ; 
            RECT 30.190 6.630 30.450 8.720 ; 
            RECT 30.615 8.915 30.875 9.205 ; 
            RECT 30.615 8.915 30.875 9.995 ; 
            RECT 31.040 5.845 31.300 8.720 ; 
            RECT 31.040 6.630 31.300 8.720 ; 
            RECT 31.465 8.915 31.725 9.205 ; 
            RECT 31.465 8.915 31.725 9.995 ; 
            RECT 31.890 3.745 32.150 8.720 ; 
            RECT 31.890 6.630 32.150 8.720 ; 
            RECT 32.315 8.915 32.575 9.205 ; 
            RECT 32.315 8.915 32.575 9.995 ; 
            RECT 32.740 5.845 33.000 8.720 ; 
            RECT 32.740 6.630 33.000 8.720 ; 
            RECT 33.165 8.915 33.425 9.205 ; 
            RECT 33.165 8.915 33.425 9.995 ; 
            RECT 33.590 5.145 33.850 8.720 ; 
            RECT 33.590 6.630 33.850 8.720 ; 
            RECT 34.015 8.915 34.275 9.205 ; 
            RECT 34.015 8.915 34.275 9.995 ; 
            RECT 34.440 5.845 34.700 8.720 ; 
            RECT 34.440 6.630 34.700 8.720 ; 
            RECT 34.865 8.915 35.125 9.205 ; 
            RECT 34.865 8.915 35.125 9.995 ; 
            RECT 35.290 3.745 35.550 8.720 ; 
            RECT 35.290 6.630 35.550 8.720 ; 
            RECT 35.715 8.915 35.975 9.205 ; 
            RECT 35.715 8.915 35.975 9.995 ; 
            RECT 36.140 5.845 36.400 8.720 ; 
            RECT 36.140 6.630 36.400 8.720 ; 
            RECT 36.565 8.915 36.825 9.205 ; 
            RECT 36.565 8.915 36.825 9.995 ; 
            RECT 36.990 3.745 37.250 8.720 ; 
            RECT 36.990 6.630 37.250 8.720 ; 
            RECT 37.415 8.915 37.675 9.205 ; 
            RECT 37.415 8.915 37.675 9.995 ; 
            RECT 37.840 5.845 38.100 8.720 ; 
            RECT 37.840 6.630 38.100 8.720 ; 
            RECT 38.265 8.915 38.525 9.205 ; 
            RECT 38.265 8.915 38.525 9.995 ; 
            RECT 38.690 3.745 38.950 8.720 ; 
            RECT 38.690 6.630 38.950 8.720 ; 
            RECT 39.115 8.915 39.375 9.205 ; 
            RECT 39.115 8.915 39.375 9.995 ; 
            RECT 39.540 5.845 39.800 8.720 ; 
            RECT 39.540 6.630 39.800 8.720 ; 
            RECT 40.390 5.845 40.650 8.720 ; 
            RECT 40.390 6.630 40.650 8.720 ; 
            RECT 42.095 3.245 42.505 10.495 ; 
            RECT 43.215 2.125 43.625 11.615 ; 
            RECT 44.805 0.535 45.215 13.205 ; 
        LAYER met2 ;
            RECT 3.745 5.145 41.595 5.545 ; 
            RECT 3.745 9.595 41.595 9.995 ; 
    END 
END rx_mirror_n 
END LIBRARY 

