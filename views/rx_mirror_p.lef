VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO rx_mirror_p
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.860 BY 9.860 ;
    PIN REF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 2.255 2.855 2.655 7.705 ; 
        END 
    END REF 
    PIN OUT1 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.155 2.155 12.705 2.555 ; 
        END 
    END OUT1 
    PIN S 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 2.155 3.555 12.705 3.955 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.245 1.245 13.615 1.655 ; 
        END 
    END B 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 14.735 0.535 ; 
        END 
    END SUB 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 14.735 0.535 ; 
            RECT 0.125 0.535 0.535 9.325 ; 
            RECT 0.125 9.325 14.735 9.735 ; 
            RECT 1.245 1.245 13.615 1.655 ; 
            RECT 1.245 1.655 1.655 8.205 ; 
            RECT 1.245 8.205 13.615 8.615 ; 
            RECT 3.145 4.370 3.315 6.400 ; 
            RECT 3.145 4.370 3.315 7.005 ; 
            RECT 3.145 6.605 3.665 7.005 ; 
            RECT 3.495 6.605 3.665 7.005 ; 
            RECT 3.845 4.370 4.015 6.400 ; 
            RECT 4.195 6.605 4.365 7.005 ; 
            RECT 4.545 4.370 4.715 6.400 ; 
            RECT 4.895 6.605 5.065 7.005 ; 
            RECT 5.245 4.370 5.415 6.400 ; 
            RECT 5.595 6.605 5.765 7.005 ; 
            RECT 5.945 4.370 6.115 6.400 ; 
            RECT 6.295 6.605 6.465 7.005 ; 
            RECT 6.645 4.370 6.815 6.400 ; 
            RECT 6.995 6.605 7.165 7.005 ; 
            RECT 7.345 4.370 7.515 6.400 ; 
            RECT 7.695 6.605 7.865 7.005 ; 
            RECT 8.045 4.370 8.215 6.400 ; 
            RECT 8.395 6.605 8.565 7.005 ; 
            RECT 8.745 4.370 8.915 6.400 ; 
            RECT 9.095 6.605 9.265 7.005 ; 
            RECT 9.445 4.370 9.615 6.400 ; 
            RECT 9.795 6.605 9.965 7.005 ; 
            RECT 10.145 4.370 10.315 6.400 ; 
            RECT 10.495 6.605 10.665 7.005 ; 
            RECT 10.845 4.370 11.015 6.400 ; 
            RECT 11.195 6.605 11.365 7.005 ; 
            RECT 11.195 6.605 11.715 7.005 ; 
            RECT 11.545 4.370 11.715 6.400 ; 
            RECT 11.545 4.370 11.715 7.005 ; 
            RECT 13.205 1.655 13.615 8.205 ; 
            RECT 14.325 0.535 14.735 9.325 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 9.325 ; 
            RECT 0.125 9.325 14.735 9.735 ; 
            RECT 1.245 1.655 1.655 8.205 ; 
            RECT 1.245 8.205 13.615 8.615 ; 
            RECT 3.100 3.555 3.360 6.430 ; 
            RECT 3.100 4.340 3.360 6.430 ; 
            RECT 3.800 3.555 4.060 6.430 ; 
            RECT 3.800 4.340 4.060 6.430 ; 
            RECT 4.150 6.625 4.410 6.915 ; 
            RECT 4.150 6.625 4.410 7.705 ; 
            RECT 4.500 2.155 4.760 6.430 ; 
            RECT 4.500 4.340 4.760 6.430 ; 
            RECT 4.850 6.625 5.110 6.915 ; 
            RECT 4.850 6.625 5.110 7.705 ; 
            RECT 5.200 3.555 5.460 6.430 ; 
            RECT 5.200 4.340 5.460 6.430 ; 
            RECT 5.550 6.625 5.810 6.915 ; 
            RECT 5.550 6.625 5.810 7.705 ; 
            RECT 5.900 2.155 6.160 6.430 ; 
            RECT 5.900 4.340 6.160 6.430 ; 
            RECT 6.250 6.625 6.510 6.915 ; 
            RECT 6.250 6.625 6.510 7.705 ; 
            RECT 6.600 3.555 6.860 6.430 ; 
            RECT 6.600 4.340 6.860 6.430 ; 
            RECT 6.950 6.625 7.210 6.915 ; 
            RECT 6.950 6.625 7.210 7.705 ; 
            RECT 7.300 2.855 7.560 6.430 ; 
            RECT 7.300 4.340 7.560 6.430 ; 
            RECT 7.650 6.625 7.910 6.915 ; 
            RECT 7.650 6.625 7.910 7.705 ; 
            RECT 8.000 3.555 8.260 6.430 ; 
            RECT 8.000 4.340 8.260 6.430 ; 
            RECT 8.350 6.625 8.610 6.915 ; 
            RECT 8.350 6.625 8.610 7.705 ; 
            RECT 8.700 2.155 8.960 6.430 ; 
            RECT 8.700 4.340 8.960 6.430 ; 
            RECT 9.050 6.625 9.310 6.915 ; 
            RECT 9.050 6.625 9.310 7.705 ; 
            RECT 9.400 3.555 9.660 6.430 ; 
            RECT 9.400 4.340 9.660 6.430 ; 
            RECT 9.750 6.625 10.010 6.915 ; 
            RECT 9.750 6.625 10.010 7.705 ; 
            RECT 10.100 2.155 10.360 6.430 ; 
            RECT 10.100 4.340 10.360 6.430 ; 
            RECT 10.450 6.625 10.710 6.915 ; 
            RECT 10.450 6.625 10.710 7.705 ; 
            RECT 10.800 3.555 11.060 6.430 ; 
            RECT 10.800 4.340 11.060 6.430 ; 
            RECT 11.500 3.555 11.760 6.430 ; 
            RECT 11.500 4.340 11.760 6.430 ; 
            RECT 13.205 1.655 13.615 8.205 ; 
            RECT 14.325 0.535 14.735 9.325 ; 
        LAYER met2 ;
            RECT 2.155 2.855 12.705 3.255 ; 
            RECT 2.155 7.305 12.705 7.705 ; 
    END 
END rx_mirror_p 
END LIBRARY 

