VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO rx_pair_nat
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 28.710 BY 23.370 ;
    PIN DA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 13.585 27.675 13.985 ; 
                RECT 8.360 14.485 13.810 14.885 ; 
                RECT 14.900 8.485 20.350 8.885 ; 
        END 
    END DA 
    PIN GA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 12.885 27.675 13.285 ; 
                RECT 8.360 21.935 13.810 22.335 ; 
                RECT 14.900 1.035 20.350 1.435 ; 
        END 
    END GA 
    PIN SA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 12.185 27.675 12.585 ; 
                RECT 8.360 15.185 13.810 15.585 ; 
                RECT 14.900 7.785 20.350 8.185 ; 
        END 
    END SA 
    PIN DB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 11.485 27.675 11.885 ; 
                RECT 14.900 14.485 20.350 14.885 ; 
                RECT 8.360 8.485 13.810 8.885 ; 
        END 
    END DB 
    PIN GB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 10.785 27.675 11.185 ; 
                RECT 14.900 21.935 20.350 22.335 ; 
                RECT 8.360 1.035 13.810 1.435 ; 
        END 
    END GB 
    PIN SB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 10.085 27.675 10.485 ; 
                RECT 14.900 15.185 20.350 15.585 ; 
                RECT 8.360 7.785 13.810 8.185 ; 
        END 
    END SB 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 28.585 0.535 ; 
            LAYER met2 ;
                RECT 1.035 9.385 27.675 9.785 ; 
                RECT 1.820 21.935 7.270 22.335 ; 
                RECT 1.820 15.185 7.270 15.585 ; 
                RECT 1.820 14.485 7.270 14.885 ; 
                RECT 21.440 21.935 26.890 22.335 ; 
                RECT 21.440 15.185 26.890 15.585 ; 
                RECT 21.440 14.485 26.890 14.885 ; 
                RECT 1.820 1.035 7.270 1.435 ; 
                RECT 1.820 7.785 7.270 8.185 ; 
                RECT 1.820 8.485 7.270 8.885 ; 
                RECT 21.440 1.035 26.890 1.435 ; 
                RECT 21.440 7.785 26.890 8.185 ; 
                RECT 21.440 8.485 26.890 8.885 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 28.585 0.535 ; 
            RECT 0.125 0.535 0.535 22.835 ; 
            RECT 0.125 22.835 28.585 23.245 ; 
            RECT 1.910 2.480 2.080 7.230 ; 
            RECT 1.910 16.140 2.080 20.890 ; 
            RECT 2.335 1.735 2.505 2.135 ; 
            RECT 2.335 21.235 2.505 21.635 ; 
            RECT 2.760 2.480 2.930 7.230 ; 
            RECT 2.760 16.140 2.930 20.890 ; 
            RECT 3.185 1.735 3.355 2.135 ; 
            RECT 3.185 21.235 3.355 21.635 ; 
            RECT 3.610 2.480 3.780 7.230 ; 
            RECT 3.610 16.140 3.780 20.890 ; 
            RECT 4.035 1.735 4.205 2.135 ; 
            RECT 4.035 21.235 4.205 21.635 ; 
            RECT 4.460 2.480 4.630 7.230 ; 
            RECT 4.460 16.140 4.630 20.890 ; 
            RECT 4.885 1.735 5.055 2.135 ; 
            RECT 4.885 21.235 5.055 21.635 ; 
            RECT 5.310 2.480 5.480 7.230 ; 
            RECT 5.310 16.140 5.480 20.890 ; 
            RECT 5.735 1.735 5.905 2.135 ; 
            RECT 5.735 21.235 5.905 21.635 ; 
            RECT 6.160 2.480 6.330 7.230 ; 
            RECT 6.160 16.140 6.330 20.890 ; 
            RECT 6.585 1.735 6.755 2.135 ; 
            RECT 6.585 21.235 6.755 21.635 ; 
            RECT 7.010 2.480 7.180 7.230 ; 
            RECT 7.010 16.140 7.180 20.890 ; 
            RECT 8.450 2.480 8.620 7.230 ; 
            RECT 8.450 16.140 8.620 20.890 ; 
            RECT 8.875 1.735 9.045 2.135 ; 
            RECT 8.875 21.235 9.045 21.635 ; 
            RECT 9.300 2.480 9.470 7.230 ; 
            RECT 9.300 16.140 9.470 20.890 ; 
            RECT 9.725 1.735 9.895 2.135 ; 
            RECT 9.725 21.235 9.895 21.635 ; 
            RECT 10.150 2.480 10.320 7.230 ; 
            RECT 10.150 16.140 10.320 20.890 ; 
            RECT 10.575 1.735 10.745 2.135 ; 
            RECT 10.575 21.235 10.745 21.635 ; 
            RECT 11.000 2.480 11.170 7.230 ; 
            RECT 11.000 16.140 11.170 20.890 ; 
            RECT 11.425 1.735 11.595 2.135 ; 
            RECT 11.425 21.235 11.595 21.635 ; 
            RECT 11.850 2.480 12.020 7.230 ; 
            RECT 11.850 16.140 12.020 20.890 ; 
            RECT 12.275 1.735 12.445 2.135 ; 
            RECT 12.275 21.235 12.445 21.635 ; 
            RECT 12.700 2.480 12.870 7.230 ; 
            RECT 12.700 16.140 12.870 20.890 ; 
            RECT 13.125 1.735 13.295 2.135 ; 
            RECT 13.125 21.235 13.295 21.635 ; 
            RECT 13.550 2.480 13.720 7.230 ; 
            RECT 13.550 16.140 13.720 20.890 ; 
            RECT 14.990 2.480 15.160 7.230 ; 
            RECT 14.990 16.140 15.160 20.890 ; 
            RECT 15.415 1.735 15.585 2.135 ; 
            RECT 15.415 21.235 15.585 21.635 ; 
            RECT 15.840 2.480 16.010 7.230 ; 
            RECT 15.840 16.140 16.010 20.890 ; 
            RECT 16.265 1.735 16.435 2.135 ; 
            RECT 16.265 21.235 16.435 21.635 ; 
            RECT 16.690 2.480 16.860 7.230 ; 
            RECT 16.690 16.140 16.860 20.890 ; 
            RECT 17.115 1.735 17.285 2.135 ; 
            RECT 17.115 21.235 17.285 21.635 ; 
            RECT 17.540 2.480 17.710 7.230 ; 
            RECT 17.540 16.140 17.710 20.890 ; 
            RECT 17.965 1.735 18.135 2.135 ; 
            RECT 17.965 21.235 18.135 21.635 ; 
            RECT 18.390 2.480 18.560 7.230 ; 
            RECT 18.390 16.140 18.560 20.890 ; 
            RECT 18.815 1.735 18.985 2.135 ; 
            RECT 18.815 21.235 18.985 21.635 ; 
            RECT 19.240 2.480 19.410 7.230 ; 
            RECT 19.240 16.140 19.410 20.890 ; 
            RECT 19.665 1.735 19.835 2.135 ; 
            RECT 19.665 21.235 19.835 21.635 ; 
            RECT 20.090 2.480 20.260 7.230 ; 
            RECT 20.090 16.140 20.260 20.890 ; 
            RECT 21.530 2.480 21.700 7.230 ; 
            RECT 21.530 16.140 21.700 20.890 ; 
            RECT 21.955 1.735 22.125 2.135 ; 
            RECT 21.955 21.235 22.125 21.635 ; 
            RECT 22.380 2.480 22.550 7.230 ; 
            RECT 22.380 16.140 22.550 20.890 ; 
            RECT 22.805 1.735 22.975 2.135 ; 
            RECT 22.805 21.235 22.975 21.635 ; 
            RECT 23.230 2.480 23.400 7.230 ; 
            RECT 23.230 16.140 23.400 20.890 ; 
            RECT 23.655 1.735 23.825 2.135 ; 
            RECT 23.655 21.235 23.825 21.635 ; 
            RECT 24.080 2.480 24.250 7.230 ; 
            RECT 24.080 16.140 24.250 20.890 ; 
            RECT 24.505 1.735 24.675 2.135 ; 
            RECT 24.505 21.235 24.675 21.635 ; 
            RECT 24.930 2.480 25.100 7.230 ; 
            RECT 24.930 16.140 25.100 20.890 ; 
            RECT 25.355 1.735 25.525 2.135 ; 
            RECT 25.355 21.235 25.525 21.635 ; 
            RECT 25.780 2.480 25.950 7.230 ; 
            RECT 25.780 16.140 25.950 20.890 ; 
            RECT 26.205 1.735 26.375 2.135 ; 
            RECT 26.205 21.235 26.375 21.635 ; 
            RECT 26.630 2.480 26.800 7.230 ; 
            RECT 26.630 16.140 26.800 20.890 ; 
            RECT 28.175 0.535 28.585 22.835 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 22.835 ; 
            RECT 0.125 22.835 28.585 23.245 ; 
            RECT 1.865 2.550 2.125 7.160 ; 
            RECT 1.865 2.550 2.125 8.185 ; 
            RECT 1.865 15.185 2.125 20.820 ; 
            RECT 1.865 16.210 2.125 20.820 ; 
            RECT 2.290 1.035 2.550 2.115 ; 
            RECT 2.290 1.825 2.550 2.115 ; 
            RECT 2.290 21.255 2.550 21.545 ; 
            RECT 2.290 21.255 2.550 22.335 ; 
            RECT 2.715 2.550 2.975 7.160 ; 
            RECT 2.715 2.550 2.975 8.885 ; 
            RECT 2.715 14.485 2.975 20.820 ; 
            RECT 2.715 16.210 2.975 20.820 ; 
            RECT 3.140 1.035 3.400 2.115 ; 
            RECT 3.140 1.825 3.400 2.115 ; 
            RECT 3.140 21.255 3.400 21.545 ; 
            RECT 3.140 21.255 3.400 22.335 ; 
            RECT 3.565 2.550 3.825 7.160 ; 
            RECT 3.565 2.550 3.825 8.185 ; 
            RECT 3.565 15.185 3.825 20.820 ; 
            RECT 3.565 16.210 3.825 20.820 ; 
            RECT 3.990 1.035 4.250 2.115 ; 
            RECT 3.990 1.825 4.250 2.115 ; 
            RECT 3.990 21.255 4.250 21.545 ; 
            RECT 3.990 21.255 4.250 22.335 ; 
            RECT 4.415 2.550 4.675 7.160 ; 
            RECT 4.415 2.550 4.675 8.885 ; 
            RECT 4.415 14.485 4.675 20.820 ; 
            RECT 4.415 16.210 4.675 20.820 ; 
            RECT 4.840 1.035 5.100 2.115 ; 
            RECT 4.840 1.825 5.100 2.115 ; 
            RECT 4.840 21.255 5.100 21.545 ; 
            RECT 4.840 21.255 5.100 22.335 ; 
            RECT 5.265 2.550 5.525 7.160 ; 
            RECT 5.265 2.550 5.525 8.185 ; 
            RECT 5.265 15.185 5.525 20.820 ; 
            RECT 5.265 16.210 5.525 20.820 ; 
            RECT 5.690 1.035 5.950 2.115 ; 
            RECT 5.690 1.825 5.950 2.115 ; 
            RECT 5.690 21.255 5.950 21.545 ; 
            RECT 5.690 21.255 5.950 22.335 ; 
            RECT 6.115 2.550 6.375 7.160 ; 
            RECT 6.115 2.550 6.375 8.885 ; 
            RECT 6.115 14.485 6.375 20.820 ; 
            RECT 6.115 16.210 6.375 20.820 ; 
            RECT 6.540 1.035 6.800 2.115 ; 
            RECT 6.540 1.825 6.800 2.115 ; 
            RECT 6.540 21.255 6.800 21.545 ; 
            RECT 6.540 21.255 6.800 22.335 ; 
            RECT 6.965 2.550 7.225 7.160 ; 
            RECT 6.965 2.550 7.225 8.185 ; 
            RECT 6.965 15.185 7.225 20.820 ; 
            RECT 6.965 16.210 7.225 20.820 ; 
            RECT 8.405 2.550 8.665 7.160 ; 
            RECT 8.405 2.550 8.665 8.185 ; 
            RECT 8.405 15.185 8.665 20.820 ; 
            RECT 8.405 16.210 8.665 20.820 ; 
            RECT 8.830 1.035 9.090 2.115 ; 
            RECT 8.830 1.825 9.090 2.115 ; 
            RECT 8.830 21.255 9.090 21.545 ; 
            RECT 8.830 21.255 9.090 22.335 ; 
            RECT 9.255 2.550 9.515 7.160 ; 
            RECT 9.255 2.550 9.515 8.885 ; 
            RECT 9.255 14.485 9.515 20.820 ; 
            RECT 9.255 16.210 9.515 20.820 ; 
            RECT 9.680 1.035 9.940 2.115 ; 
            RECT 9.680 1.825 9.940 2.115 ; 
            RECT 9.680 21.255 9.940 21.545 ; 
            RECT 9.680 21.255 9.940 22.335 ; 
            RECT 10.105 2.550 10.365 7.160 ; 
            RECT 10.105 2.550 10.365 8.185 ; 
            RECT 10.105 15.185 10.365 20.820 ; 
            RECT 10.105 16.210 10.365 20.820 ; 
            RECT 10.530 1.035 10.790 2.115 ; 
            RECT 10.530 1.825 10.790 2.115 ; 
            RECT 10.530 21.255 10.790 21.545 ; 
            RECT 10.530 21.255 10.790 22.335 ; 
            RECT 10.955 2.550 11.215 7.160 ; 
            RECT 10.955 2.550 11.215 8.885 ; 
            RECT 10.955 14.485 11.215 20.820 ; 
            RECT 10.955 16.210 11.215 20.820 ; 
            RECT 11.380 1.035 11.640 2.115 ; 
            RECT 11.380 1.825 11.640 2.115 ; 
            RECT 11.380 21.255 11.640 21.545 ; 
            RECT 11.380 21.255 11.640 22.335 ; 
            RECT 11.805 2.550 12.065 7.160 ; 
            RECT 11.805 2.550 12.065 8.185 ; 
            RECT 11.805 15.185 12.065 20.820 ; 
            RECT 11.805 16.210 12.065 20.820 ; 
            RECT 12.230 1.035 12.490 2.115 ; 
            RECT 12.230 1.825 12.490 2.115 ; 
            RECT 12.230 21.255 12.490 21.545 ; 
            RECT 12.230 21.255 12.490 22.335 ; 
            RECT 12.655 2.550 12.915 7.160 ; 
            RECT 12.655 2.550 12.915 8.885 ; 
            RECT 12.655 14.485 12.915 20.820 ; 
            RECT 12.655 16.210 12.915 20.820 ; 
            RECT 13.080 1.035 13.340 2.115 ; 
            RECT 13.080 1.825 13.340 2.115 ; 
            RECT 13.080 21.255 13.340 21.545 ; 
            RECT 13.080 21.255 13.340 22.335 ; 
            RECT 13.505 2.550 13.765 7.160 ; 
            RECT 13.505 2.550 13.765 8.185 ; 
            RECT 13.505 15.185 13.765 20.820 ; 
            RECT 13.505 16.210 13.765 20.820 ; 
            RECT 14.945 2.550 15.205 7.160 ; 
            RECT 14.945 2.550 15.205 8.185 ; 
            RECT 14.945 15.185 15.205 20.820 ; 
            RECT 14.945 16.210 15.205 20.820 ; 
            RECT 15.370 1.035 15.630 2.115 ; 
            RECT 15.370 1.825 15.630 2.115 ; 
            RECT 15.370 21.255 15.630 21.545 ; 
            RECT 15.370 21.255 15.630 22.335 ; 
            RECT 15.795 2.550 16.055 7.160 ; 
            RECT 15.795 2.550 16.055 8.885 ; 
            RECT 15.795 14.485 16.055 20.820 ; 
            RECT 15.795 16.210 16.055 20.820 ; 
            RECT 16.220 1.035 16.480 2.115 ; 
            RECT 16.220 1.825 16.480 2.115 ; 
            RECT 16.220 21.255 16.480 21.545 ; 
            RECT 16.220 21.255 16.480 22.335 ; 
            RECT 16.645 2.550 16.905 7.160 ; 
            RECT 16.645 2.550 16.905 8.185 ; 
            RECT 16.645 15.185 16.905 20.820 ; 
            RECT 16.645 16.210 16.905 20.820 ; 
            RECT 17.070 1.035 17.330 2.115 ; 
            RECT 17.070 1.825 17.330 2.115 ; 
            RECT 17.070 21.255 17.330 21.545 ; 
            RECT 17.070 21.255 17.330 22.335 ; 
            RECT 17.495 2.550 17.755 7.160 ; 
            RECT 17.495 2.550 17.755 8.885 ; 
            RECT 17.495 14.485 17.755 20.820 ; 
            RECT 17.495 16.210 17.755 20.820 ; 
            RECT 17.920 1.035 18.180 2.115 ; 
            RECT 17.920 1.825 18.180 2.115 ; 
            RECT 17.920 21.255 18.180 21.545 ; 
            RECT 17.920 21.255 18.180 22.335 ; 
            RECT 18.345 2.550 18.605 7.160 ; 
            RECT 18.345 2.550 18.605 8.185 ; 
            RECT 18.345 15.185 18.605 20.820 ; 
            RECT 18.345 16.210 18.605 20.820 ; 
            RECT 18.770 1.035 19.030 2.115 ; 
            RECT 18.770 1.825 19.030 2.115 ; 
            RECT 18.770 21.255 19.030 21.545 ; 
            RECT 18.770 21.255 19.030 22.335 ; 
            RECT 19.195 2.550 19.455 7.160 ; 
            RECT 19.195 2.550 19.455 8.885 ; 
            RECT 19.195 14.485 19.455 20.820 ; 
            RECT 19.195 16.210 19.455 20.820 ; 
            RECT 19.620 1.035 19.880 2.115 ; 
            RECT 19.620 1.825 19.880 2.115 ; 
            RECT 19.620 21.255 19.880 21.545 ; 
            RECT 19.620 21.255 19.880 22.335 ; 
            RECT 20.045 2.550 20.305 7.160 ; 
            RECT 20.045 2.550 20.305 8.185 ; 
            RECT 20.045 15.185 20.305 20.820 ; 
            RECT 20.045 16.210 20.305 20.820 ; 
            RECT 21.485 2.550 21.745 7.160 ; 
            RECT 21.485 2.550 21.745 8.185 ; 
            RECT 21.485 15.185 21.745 20.820 ; 
            RECT 21.485 16.210 21.745 20.820 ; 
            RECT 21.910 1.035 22.170 2.115 ; 
            RECT 21.910 1.825 22.170 2.115 ; 
            RECT 21.910 21.255 22.170 21.545 ; 
            RECT 21.910 21.255 22.170 22.335 ; 
            RECT 22.335 2.550 22.595 7.160 ; 
            RECT 22.335 2.550 22.595 8.885 ; 
            RECT 22.335 14.485 22.595 20.820 ; 
            RECT 22.335 16.210 22.595 20.820 ; 
            RECT 22.760 1.035 23.020 2.115 ; 
            RECT 22.760 1.825 23.020 2.115 ; 
            RECT 22.760 21.255 23.020 21.545 ; 
            RECT 22.760 21.255 23.020 22.335 ; 
            RECT 23.185 2.550 23.445 7.160 ; 
            RECT 23.185 2.550 23.445 8.185 ; 
            RECT 23.185 15.185 23.445 20.820 ; 
            RECT 23.185 16.210 23.445 20.820 ; 
            RECT 23.610 1.035 23.870 2.115 ; 
            RECT 23.610 1.825 23.870 2.115 ; 
            RECT 23.610 21.255 23.870 21.545 ; 
            RECT 23.610 21.255 23.870 22.335 ; 
            RECT 24.035 2.550 24.295 7.160 ; 
            RECT 24.035 2.550 24.295 8.885 ; 
            RECT 24.035 14.485 24.295 20.820 ; 
            RECT 24.035 16.210 24.295 20.820 ; 
            RECT 24.460 1.035 24.720 2.115 ; 
            RECT 24.460 1.825 24.720 2.115 ; 
            RECT 24.460 21.255 24.720 21.545 ; 
            RECT 24.460 21.255 24.720 22.335 ; 
            RECT 24.885 2.550 25.145 7.160 ; 
            RECT 24.885 2.550 25.145 8.185 ; 
            RECT 24.885 15.185 25.145 20.820 ; 
            RECT 24.885 16.210 25.145 20.820 ; 
            RECT 25.310 1.035 25.570 2.115 ; 
            RECT 25.310 1.825 25.570 2.115 ; 
            RECT 25.310 21.255 25.570 21.545 ; 
            RECT 25.310 21.255 25.570 22.335 ; 
            RECT 25.735 2.550 25.995 7.160 ; 
            RECT 25.735 2.550 25.995 8.885 ; 
            RECT 25.735 14.485 25.995 20.820 ; 
            RECT 25.735 16.210 25.995 20.820 ; 
            RECT 26.160 1.035 26.420 2.115 ; 
            RECT 26.160 1.825 26.420 2.115 ; 
            RECT 26.160 21.255 26.420 21.545 ; 
            RECT 26.160 21.255 26.420 22.335 ; 
            RECT 26.585 2.550 26.845 7.160 ; 
            RECT 26.585 2.550 26.845 8.185 ; 
            RECT 26.585 15.185 26.845 20.820 ; 
            RECT 26.585 16.210 26.845 20.820 ; 
            RECT 28.175 0.535 28.585 22.835 ; 
        LAYER met2 ;
            RECT 0.170 9.385 28.540 9.785 ; 
        LAYER met3 ;
            RECT 1.950 9.415 2.290 22.305 ; 
            RECT 2.920 1.065 3.260 9.755 ; 
            RECT 3.890 9.415 4.230 15.555 ; 
            RECT 4.860 7.815 5.200 9.755 ; 
            RECT 5.830 9.415 6.170 14.855 ; 
            RECT 6.800 8.515 7.140 9.755 ; 
            RECT 8.490 12.915 8.830 22.305 ; 
            RECT 9.460 1.065 9.800 11.155 ; 
            RECT 10.430 12.215 10.770 15.555 ; 
            RECT 11.400 7.815 11.740 10.455 ; 
            RECT 12.370 13.615 12.710 14.855 ; 
            RECT 13.340 8.515 13.680 11.855 ; 
            RECT 15.030 10.815 15.370 22.305 ; 
            RECT 16.000 1.065 16.340 13.255 ; 
            RECT 16.970 10.115 17.310 15.555 ; 
            RECT 17.940 7.815 18.280 12.555 ; 
            RECT 18.910 11.515 19.250 14.855 ; 
            RECT 19.880 8.515 20.220 13.955 ; 
            RECT 21.570 9.415 21.910 22.305 ; 
            RECT 22.540 1.065 22.880 9.755 ; 
            RECT 23.510 9.415 23.850 15.555 ; 
            RECT 24.480 7.815 24.820 9.755 ; 
            RECT 25.450 9.415 25.790 14.855 ; 
            RECT 26.420 8.515 26.760 9.755 ; 
    END 
END rx_pair_nat 
END LIBRARY 

