VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO rx_quad_tub
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 26.640 BY 27.130 ;
    PIN RFP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 3.845 3.745 4.245 22.685 ; 
        END 
    END RFP 
    PIN RFN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 22.395 4.445 22.795 23.385 ; 
        END 
    END RFN 
    PIN LOP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 14.415 22.895 14.815 ; 
        END 
    END LOP 
    PIN LON 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 12.315 22.895 12.715 ; 
        END 
    END LON 
    PIN IFP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 13.715 22.895 14.115 ; 
        END 
    END IFP 
    PIN IFN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 3.745 13.015 22.895 13.415 ; 
        END 
    END IFN 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 2.835 2.835 23.805 3.245 ; 
        END 
    END B 
    PIN NW 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 1.715 1.715 24.925 2.125 ; 
        END 
    END NW 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 26.515 0.535 ; 
        END 
    END SUB 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 26.515 0.535 ; 
            RECT 0.125 0.535 0.535 26.595 ; 
            RECT 0.125 26.595 26.515 27.005 ; 
            RECT 1.715 1.715 24.925 2.125 ; 
            RECT 1.715 2.125 2.125 25.005 ; 
            RECT 1.715 25.005 24.925 25.415 ; 
            RECT 2.835 2.835 23.805 3.245 ; 
            RECT 2.835 3.245 3.245 23.885 ; 
            RECT 2.835 23.885 23.805 24.295 ; 
            RECT 4.735 5.145 4.905 11.945 ; 
            RECT 4.735 5.145 5.155 5.545 ; 
            RECT 4.735 5.835 4.905 11.945 ; 
            RECT 4.735 15.185 4.905 21.295 ; 
            RECT 4.735 15.185 4.905 21.985 ; 
            RECT 4.735 21.585 5.155 21.985 ; 
            RECT 4.985 5.145 5.155 5.545 ; 
            RECT 4.985 21.585 5.155 21.985 ; 
            RECT 5.235 5.835 5.405 11.945 ; 
            RECT 5.235 15.185 5.405 21.295 ; 
            RECT 5.485 5.145 5.655 5.545 ; 
            RECT 5.485 21.585 5.655 21.985 ; 
            RECT 5.735 5.835 5.905 11.945 ; 
            RECT 5.735 15.185 5.905 21.295 ; 
            RECT 5.985 5.145 6.155 5.545 ; 
            RECT 5.985 21.585 6.155 21.985 ; 
            RECT 6.235 5.835 6.405 11.945 ; 
            RECT 6.235 15.185 6.405 21.295 ; 
            RECT 6.485 5.145 6.655 5.545 ; 
            RECT 6.485 21.585 6.655 21.985 ; 
            RECT 6.735 5.835 6.905 11.945 ; 
            RECT 6.735 15.185 6.905 21.295 ; 
            RECT 6.985 5.145 7.155 5.545 ; 
            RECT 6.985 21.585 7.155 21.985 ; 
            RECT 7.235 5.835 7.405 11.945 ; 
            RECT 7.235 15.185 7.405 21.295 ; 
            RECT 7.485 5.145 7.655 5.545 ; 
            RECT 7.485 21.585 7.655 21.985 ; 
            RECT 7.735 5.835 7.905 11.945 ; 
            RECT 7.735 15.185 7.905 21.295 ; 
            RECT 7.985 5.145 8.155 5.545 ; 
            RECT 7.985 21.585 8.155 21.985 ; 
            RECT 8.235 5.835 8.405 11.945 ; 
            RECT 8.235 15.185 8.405 21.295 ; 
            RECT 8.485 5.145 8.655 5.545 ; 
            RECT 8.485 21.585 8.655 21.985 ; 
            RECT 8.735 5.835 8.905 11.945 ; 
            RECT 8.735 15.185 8.905 21.295 ; 
            RECT 8.985 5.145 9.155 5.545 ; 
            RECT 8.985 21.585 9.155 21.985 ; 
            RECT 9.235 5.835 9.405 11.945 ; 
            RECT 9.235 15.185 9.405 21.295 ; 
            RECT 9.485 5.145 9.655 5.545 ; 
            RECT 9.485 21.585 9.655 21.985 ; 
            RECT 9.735 5.835 9.905 11.945 ; 
            RECT 9.735 15.185 9.905 21.295 ; 
            RECT 9.985 5.145 10.155 5.545 ; 
            RECT 9.985 21.585 10.155 21.985 ; 
            RECT 10.235 5.835 10.405 11.945 ; 
            RECT 10.235 15.185 10.405 21.295 ; 
            RECT 10.485 5.145 10.655 5.545 ; 
            RECT 10.485 21.585 10.655 21.985 ; 
            RECT 10.735 5.835 10.905 11.945 ; 
            RECT 10.735 15.185 10.905 21.295 ; 
            RECT 10.985 5.145 11.155 5.545 ; 
            RECT 10.985 21.585 11.155 21.985 ; 
            RECT 11.235 5.835 11.405 11.945 ; 
            RECT 11.235 15.185 11.405 21.295 ; 
            RECT 11.485 5.145 11.655 5.545 ; 
            RECT 11.485 21.585 11.655 21.985 ; 
            RECT 11.735 5.835 11.905 11.945 ; 
            RECT 11.735 15.185 11.905 21.295 ; 
            RECT 11.985 5.145 12.155 5.545 ; 
            RECT 11.985 21.585 12.155 21.985 ; 
            RECT 12.235 5.835 12.405 11.945 ; 
            RECT 12.235 15.185 12.405 21.295 ; 
            RECT 12.485 5.145 12.655 5.545 ; 
            RECT 12.485 21.585 12.655 21.985 ; 
            RECT 12.735 5.835 12.905 11.945 ; 
            RECT 12.735 15.185 12.905 21.295 ; 
            RECT 12.985 5.145 13.155 5.545 ; 
            RECT 12.985 21.585 13.155 21.985 ; 
            RECT 13.235 5.835 13.405 11.945 ; 
            RECT 13.235 15.185 13.405 21.295 ; 
            RECT 13.485 5.145 13.655 5.545 ; 
            RECT 13.485 21.585 13.655 21.985 ; 
            RECT 13.735 5.835 13.905 11.945 ; 
            RECT 13.735 15.185 13.905 21.295 ; 
            RECT 13.985 5.145 14.155 5.545 ; 
            RECT 13.985 21.585 14.155 21.985 ; 
            RECT 14.235 5.835 14.405 11.945 ; 
            RECT 14.235 15.185 14.405 21.295 ; 
            RECT 14.485 5.145 14.655 5.545 ; 
            RECT 14.485 21.585 14.655 21.985 ; 
            RECT 14.735 5.835 14.905 11.945 ; 
            RECT 14.735 15.185 14.905 21.295 ; 
            RECT 14.985 5.145 15.155 5.545 ; 
            RECT 14.985 21.585 15.155 21.985 ; 
            RECT 15.235 5.835 15.405 11.945 ; 
            RECT 15.235 15.185 15.405 21.295 ; 
            RECT 15.485 5.145 15.655 5.545 ; 
            RECT 15.485 21.585 15.655 21.985 ; 
            RECT 15.735 5.835 15.905 11.945 ; 
            RECT 15.735 15.185 15.905 21.295 ; 
            RECT 15.985 5.145 16.155 5.545 ; 
            RECT 15.985 21.585 16.155 21.985 ; 
            RECT 16.235 5.835 16.405 11.945 ; 
            RECT 16.235 15.185 16.405 21.295 ; 
            RECT 16.485 5.145 16.655 5.545 ; 
            RECT 16.485 21.585 16.655 21.985 ; 
            RECT 16.735 5.835 16.905 11.945 ; 
            RECT 16.735 15.185 16.905 21.295 ; 
            RECT 16.985 5.145 17.155 5.545 ; 
            RECT 16.985 21.585 17.155 21.985 ; 
            RECT 17.235 5.835 17.405 11.945 ; 
            RECT 17.235 15.185 17.405 21.295 ; 
            RECT 17.485 5.145 17.655 5.545 ; 
            RECT 17.485 21.585 17.655 21.985 ; 
            RECT 17.735 5.835 17.905 11.945 ; 
            RECT 17.735 15.185 17.905 21.295 ; 
            RECT 17.985 5.145 18.155 5.545 ; 
            RECT 17.985 21.585 18.155 21.985 ; 
            RECT 18.235 5.835 18.405 11.945 ; 
            RECT 18.235 15.185 18.405 21.295 ; 
            RECT 18.485 5.145 18.655 5.545 ; 
            RECT 18.485 21.585 18.655 21.985 ; 
            RECT 18.735 5.835 18.905 11.945 ; 
            RECT 18.735 15.185 18.905 21.295 ; 
            RECT 18.985 5.145 19.155 5.545 ; 
            RECT 18.985 21.585 19.155 21.985 ; 
            RECT 19.235 5.835 19.405 11.945 ; 
            RECT 19.235 15.185 19.405 21.295 ; 
            RECT 19.485 5.145 19.655 5.545 ; 
            RECT 19.485 21.585 19.655 21.985 ; 
            RECT 19.735 5.835 19.905 11.945 ; 
            RECT 19.735 15.185 19.905 21.295 ; 
            RECT 19.985 5.145 20.155 5.545 ; 
            RECT 19.985 21.585 20.155 21.985 ; 
            RECT 20.235 5.835 20.405 11.945 ; 
            RECT 20.235 15.185 20.405 21.295 ; 
            RECT 20.485 5.145 20.655 5.545 ; 
            RECT 20.485 21.585 20.655 21.985 ; 
            RECT 20.735 5.835 20.905 11.945 ; 
            RECT 20.735 15.185 20.905 21.295 ; 
            RECT 20.985 5.145 21.155 5.545 ; 
            RECT 20.985 21.585 21.155 21.985 ; 
            RECT 21.235 5.835 21.405 11.945 ; 
            RECT 21.235 15.185 21.405 21.295 ; 
            RECT 21.485 5.145 21.655 5.545 ; 
            RECT 21.485 5.145 21.905 5.545 ; 
            RECT 21.485 21.585 21.655 21.985 ; 
            RECT 21.485 21.585 21.905 21.985 ; 
            RECT 21.735 5.145 21.905 11.945 ; 
            RECT 21.735 5.835 21.905 11.945 ; 
            RECT 21.735 15.185 21.905 21.295 ; 
            RECT 21.735 15.185 21.905 21.985 ; 
            RECT 23.395 3.245 23.805 23.885 ; 
            RECT 24.515 2.125 24.925 25.005 ; 
            RECT 26.105 0.535 26.515 26.595 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 26.595 ; 
            RECT 0.125 26.595 26.515 27.005 ; 
            RECT 1.715 2.125 2.125 25.005 ; 
            RECT 1.715 25.005 24.925 25.415 ; 
            RECT 2.835 3.245 3.245 23.885 ; 
            RECT 2.835 23.885 23.805 24.295 ; 
            RECT 4.690 5.865 4.950 11.915 ; 
            RECT 4.690 5.865 4.950 12.715 ; 
            RECT 4.690 14.415 4.950 21.265 ; 
            RECT 4.690 15.215 4.950 21.265 ; 
            RECT 5.190 5.865 5.450 11.915 ; 
            RECT 5.190 5.865 5.450 12.715 ; 
            RECT 5.190 14.415 5.450 21.265 ; 
            RECT 5.190 15.215 5.450 21.265 ; 
            RECT 5.440 4.445 5.700 5.525 ; 
            RECT 5.440 5.235 5.700 5.525 ; 
            RECT 5.440 21.605 5.700 21.895 ; 
            RECT 5.440 21.605 5.700 22.685 ; 
            RECT 5.690 5.865 5.950 11.915 ; 
            RECT 5.690 5.865 5.950 14.115 ; 
            RECT 5.690 13.715 5.950 21.265 ; 
            RECT 5.690 15.215 5.950 21.265 ; 
            RECT 5.940 4.445 6.200 5.525 ; 
            RECT 5.940 5.235 6.200 5.525 ; 
            RECT 5.940 21.605 6.200 21.895 ; 
            RECT 5.940 21.605 6.200 22.685 ; 
            RECT 6.190 5.865 6.450 11.915 ; 
            RECT 6.190 5.865 6.450 12.715 ; 
            RECT 6.190 14.415 6.450 21.265 ; 
            RECT 6.190 15.215 6.450 21.265 ; 
            RECT 6.440 3.745 6.700 5.525 ; 
            RECT 6.440 5.235 6.700 5.525 ; 
            RECT 6.440 21.605 6.700 21.895 ; 
            RECT 6.440 21.605 6.700 23.385 ; 
            RECT 6.690 5.865 6.950 11.915 ; 
            RECT 6.690 5.865 6.950 13.415 ; 
            RECT 6.690 13.015 6.950 21.265 ; 
            RECT 6.690 15.215 6.950 21.265 ; 
            RECT 6.940 3.745 7.200 5.525 ; 
            RECT 6.940 5.235 7.200 5.525 ; 
            RECT 6.940 21.605 7.200 21.895 ; 
            RECT 6.940 21.605 7.200 23.385 ; 
            RECT 7.190 5.865 7.450 11.915 ; 
            RECT 7.190 5.865 7.450 12.715 ; 
            RECT 7.190 14.415 7.450 21.265 ; 
            RECT 7.190 15.215 7.450 21.265 ; 
            RECT 7.440 3.745 7.700 5.525 ; 
            RECT 7.440 5.235 7.700 5.525 ; 
            RECT 7.440 21.605 7.700 21.895 ; 
            RECT 7.440 21.605 7.700 23.385 ; 
            RECT 7.690 5.865 7.950 11.915 ; 
            RECT 7.690 5.865 7.950 13.415 ; 
            RECT 7.690 13.015 7.950 21.265 ; 
            RECT 7.690 15.215 7.950 21.265 ; 
            RECT 7.940 3.745 8.200 5.525 ; 
            RECT 7.940 5.235 8.200 5.525 ; 
            RECT 7.940 21.605 8.200 21.895 ; 
            RECT 7.940 21.605 8.200 23.385 ; 
            RECT 8.190 5.865 8.450 11.915 ; 
            RECT 8.190 5.865 8.450 12.715 ; 
            RECT 8.190 14.415 8.450 21.265 ; 
            RECT 8.190 15.215 8.450 21.265 ; 
            RECT 8.440 4.445 8.700 5.525 ; 
            RECT 8.440 5.235 8.700 5.525 ; 
            RECT 8.440 21.605 8.700 21.895 ; 
            RECT 8.440 21.605 8.700 22.685 ; 
            RECT 8.690 5.865 8.950 11.915 ; 
            RECT 8.690 5.865 8.950 14.115 ; 
            RECT 8.690 13.715 8.950 21.265 ; 
            RECT 8.690 15.215 8.950 21.265 ; 
            RECT 8.940 4.445 9.200 5.525 ; 
            RECT 8.940 5.235 9.200 5.525 ; 
            RECT 8.940 21.605 9.200 21.895 ; 
            RECT 8.940 21.605 9.200 22.685 ; 
            RECT 9.190 5.865 9.450 11.915 ; 
            RECT 9.190 5.865 9.450 12.715 ; 
            RECT 9.190 14.415 9.450 21.265 ; 
            RECT 9.190 15.215 9.450 21.265 ; 
            RECT 9.440 4.445 9.700 5.525 ; 
            RECT 9.440 5.235 9.700 5.525 ; 
            RECT 9.440 21.605 9.700 21.895 ; 
            RECT 9.440 21.605 9.700 22.685 ; 
            RECT 9.690 5.865 9.950 11.915 ; 
            RECT 9.690 5.865 9.950 14.115 ; 
            RECT 9.690 13.715 9.950 21.265 ; 
            RECT 9.690 15.215 9.950 21.265 ; 
            RECT 9.940 4.445 10.200 5.525 ; 
            RECT 9.940 5.235 10.200 5.525 ; 
            RECT 9.940 21.605 10.200 21.895 ; 
            RECT 9.940 21.605 10.200 22.685 ; 
            RECT 10.190 5.865 10.450 11.915 ; 
            RECT 10.190 5.865 10.450 12.715 ; 
            RECT 10.190 14.415 10.450 21.265 ; 
            RECT 10.190 15.215 10.450 21.265 ; 
            RECT 10.440 3.745 10.700 5.525 ; 
            RECT 10.440 5.235 10.700 5.525 ; 
            RECT 10.440 21.605 10.700 21.895 ; 
            RECT 10.440 21.605 10.700 23.385 ; 
            RECT 10.690 5.865 10.950 11.915 ; 
            RECT 10.690 5.865 10.950 13.415 ; 
            RECT 10.690 13.015 10.950 21.265 ; 
            RECT 10.690 15.215 10.950 21.265 ; 
            RECT 10.940 3.745 11.200 5.525 ; 
            RECT 10.940 5.235 11.200 5.525 ; 
            RECT 10.940 21.605 11.200 21.895 ; 
            RECT 10.940 21.605 11.200 23.385 ; 
            RECT 11.190 5.865 11.450 11.915 ; 
            RECT 11.190 5.865 11.450 12.715 ; 
            RECT 11.190 14.415 11.450 21.265 ; 
            RECT 11.190 15.215 11.450 21.265 ; 
            RECT 11.440 3.745 11.700 5.525 ; 
            RECT 11.440 5.235 11.700 5.525 ; 
            RECT 11.440 21.605 11.700 21.895 ; 
            RECT 11.440 21.605 11.700 23.385 ; 
            RECT 11.690 5.865 11.950 11.915 ; 
            RECT 11.690 5.865 11.950 13.415 ; 
            RECT 11.690 13.015 11.950 21.265 ; 
            RECT 11.690 15.215 11.950 21.265 ; 
            RECT 11.940 3.745 12.200 5.525 ; 
            RECT 11.940 5.235 12.200 5.525 ; 
            RECT 11.940 21.605 12.200 21.895 ; 
            RECT 11.940 21.605 12.200 23.385 ; 
            RECT 12.190 5.865 12.450 11.915 ; 
            RECT 12.190 5.865 12.450 12.715 ; 
            RECT 12.190 14.415 12.450 21.265 ; 
            RECT 12.190 15.215 12.450 21.265 ; 
            RECT 12.440 4.445 12.700 5.525 ; 
            RECT 12.440 5.235 12.700 5.525 ; 
            RECT 12.440 21.605 12.700 21.895 ; 
            RECT 12.440 21.605 12.700 22.685 ; 
            RECT 12.690 5.865 12.950 11.915 ; 
            RECT 12.690 5.865 12.950 14.115 ; 
            RECT 12.690 13.715 12.950 21.265 ; 
            RECT 12.690 15.215 12.950 21.265 ; 
            RECT 12.940 4.445 13.200 5.525 ; 
            RECT 12.940 5.235 13.200 5.525 ; 
            RECT 12.940 21.605 13.200 21.895 ; 
            RECT 12.940 21.605 13.200 22.685 ; 
            RECT 13.190 5.865 13.450 11.915 ; 
            RECT 13.190 5.865 13.450 12.715 ; 
            RECT 13.190 14.415 13.450 21.265 ; 
            RECT 13.190 15.215 13.450 21.265 ; 
            RECT 13.440 4.445 13.700 5.525 ; 
            RECT 13.440 5.235 13.700 5.525 ; 
            RECT 13.440 21.605 13.700 21.895 ; 
            RECT 13.440 21.605 13.700 22.685 ; 
            RECT 13.690 5.865 13.950 11.915 ; 
            RECT 13.690 5.865 13.950 14.115 ; 
            RECT 13.690 13.715 13.950 21.265 ; 
            RECT 13.690 15.215 13.950 21.265 ; 
            RECT 13.940 4.445 14.200 5.525 ; 
            RECT 13.940 5.235 14.200 5.525 ; 
            RECT 13.940 21.605 14.200 21.895 ; 
            RECT 13.940 21.605 14.200 22.685 ; 
            RECT 14.190 5.865 14.450 11.915 ; 
            RECT 14.190 5.865 14.450 12.715 ; 
            RECT 14.190 14.415 14.450 21.265 ; 
            RECT 14.190 15.215 14.450 21.265 ; 
            RECT 14.440 3.745 14.700 5.525 ; 
            RECT 14.440 5.235 14.700 5.525 ; 
            RECT 14.440 21.605 14.700 21.895 ; 
            RECT 14.440 21.605 14.700 23.385 ; 
            RECT 14.690 5.865 14.950 11.915 ; 
            RECT 14.690 5.865 14.950 13.415 ; 
            RECT 14.690 13.015 14.950 21.265 ; 
            RECT 14.690 15.215 14.950 21.265 ; 
            RECT 14.940 3.745 15.200 5.525 ; 
            RECT 14.940 5.235 15.200 5.525 ; 
            RECT 14.940 21.605 15.200 21.895 ; 
            RECT 14.940 21.605 15.200 23.385 ; 
            RECT 15.190 5.865 15.450 11.915 ; 
            RECT 15.190 5.865 15.450 12.715 ; 
            RECT 15.190 14.415 15.450 21.265 ; 
            RECT 15.190 15.215 15.450 21.265 ; 
            RECT 15.440 3.745 15.700 5.525 ; 
            RECT 15.440 5.235 15.700 5.525 ; 
            RECT 15.440 21.605 15.700 21.895 ; 
            RECT 15.440 21.605 15.700 23.385 ; 
            RECT 15.690 5.865 15.950 11.915 ; 
            RECT 15.690 5.865 15.950 13.415 ; 
            RECT 15.690 13.015 15.950 21.265 ; 
            RECT 15.690 15.215 15.950 21.265 ; 
            RECT 15.940 3.745 16.200 5.525 ; 
            RECT 15.940 5.235 16.200 5.525 ; 
            RECT 15.940 21.605 16.200 21.895 ; 
            RECT 15.940 21.605 16.200 23.385 ; 
            RECT 16.190 5.865 16.450 11.915 ; 
            RECT 16.190 5.865 16.450 12.715 ; 
            RECT 16.190 14.415 16.450 21.265 ; 
            RECT 16.190 15.215 16.450 21.265 ; 
            RECT 16.440 4.445 16.700 5.525 ; 
            RECT 16.440 5.235 16.700 5.525 ; 
            RECT 16.440 21.605 16.700 21.895 ; 
            RECT 16.440 21.605 16.700 22.685 ; 
            RECT 16.690 5.865 16.950 11.915 ; 
            RECT 16.690 5.865 16.950 14.115 ; 
            RECT 16.690 13.715 16.950 21.265 ; 
            RECT 16.690 15.215 16.950 21.265 ; 
            RECT 16.940 4.445 17.200 5.525 ; 
            RECT 16.940 5.235 17.200 5.525 ; 
            RECT 16.940 21.605 17.200 21.895 ; 
            RECT 16.940 21.605 17.200 22.685 ; 
            RECT 17.190 5.865 17.450 11.915 ; 
            RECT 17.190 5.865 17.450 12.715 ; 
            RECT 17.190 14.415 17.450 21.265 ; 
            RECT 17.190 15.215 17.450 21.265 ; 
            RECT 17.440 4.445 17.700 5.525 ; 
            RECT 17.440 5.235 17.700 5.525 ; 
            RECT 17.440 21.605 17.700 21.895 ; 
            RECT 17.440 21.605 17.700 22.685 ; 
            RECT 17.690 5.865 17.950 11.915 ; 
            RECT 17.690 5.865 17.950 14.115 ; 
            RECT 17.690 13.715 17.950 21.265 ; 
            RECT 17.690 15.215 17.950 21.265 ; 
            RECT 17.940 4.445 18.200 5.525 ; 
            RECT 17.940 5.235 18.200 5.525 ; 
            RECT 17.940 21.605 18.200 21.895 ; 
            RECT 17.940 21.605 18.200 22.685 ; 
            RECT 18.190 5.865 18.450 11.915 ; 
            RECT 18.190 5.865 18.450 12.715 ; 
            RECT 18.190 14.415 18.450 21.265 ; 
            RECT 18.190 15.215 18.450 21.265 ; 
            RECT 18.440 3.745 18.700 5.525 ; 
            RECT 18.440 5.235 18.700 5.525 ; 
            RECT 18.440 21.605 18.700 21.895 ; 
            RECT 18.440 21.605 18.700 23.385 ; 
            RECT 18.690 5.865 18.950 11.915 ; 
            RECT 18.690 5.865 18.950 13.415 ; 
            RECT 18.690 13.015 18.950 21.265 ; 
            RECT 18.690 15.215 18.950 21.265 ; 
            RECT 18.940 3.745 19.200 5.525 ; 
            RECT 18.940 5.235 19.200 5.525 ; 
            RECT 18.940 21.605 19.200 21.895 ; 
            RECT 18.940 21.605 19.200 23.385 ; 
            RECT 19.190 5.865 19.450 11.915 ; 
            RECT 19.190 5.865 19.450 12.715 ; 
            RECT 19.190 14.415 19.450 21.265 ; 
            RECT 19.190 15.215 19.450 21.265 ; 
            RECT 19.440 3.745 19.700 5.525 ; 
            RECT 19.440 5.235 19.700 5.525 ; 
            RECT 19.440 21.605 19.700 21.895 ; 
            RECT 19.440 21.605 19.700 23.385 ; 
            RECT 19.690 5.865 19.950 11.915 ; 
            RECT 19.690 5.865 19.950 13.415 ; 
            RECT 19.690 13.015 19.950 21.265 ; 
            RECT 19.690 15.215 19.950 21.265 ; 
            RECT 19.940 3.745 20.200 5.525 ; 
            RECT 19.940 5.235 20.200 5.525 ; 
            RECT 19.940 21.605 20.200 21.895 ; 
            RECT 19.940 21.605 20.200 23.385 ; 
            RECT 20.190 5.865 20.450 11.915 ; 
            RECT 20.190 5.865 20.450 12.715 ; 
            RECT 20.190 14.415 20.450 21.265 ; 
            RECT 20.190 15.215 20.450 21.265 ; 
            RECT 20.440 4.445 20.700 5.525 ; 
            RECT 20.440 5.235 20.700 5.525 ; 
            RECT 20.440 21.605 20.700 21.895 ; 
            RECT 20.440 21.605 20.700 22.685 ; 
            RECT 20.690 5.865 20.950 11.915 ; 
            RECT 20.690 5.865 20.950 14.115 ; 
            RECT 20.690 13.715 20.950 21.265 ; 
            RECT 20.690 15.215 20.950 21.265 ; 
            RECT 20.940 4.445 21.200 5.525 ; 
            RECT 20.940 5.235 21.200 5.525 ; 
            RECT 20.940 21.605 21.200 21.895 ; 
            RECT 20.940 21.605 21.200 22.685 ; 
            RECT 21.190 5.865 21.450 11.915 ; 
            RECT 21.190 5.865 21.450 12.715 ; 
            RECT 21.190 14.415 21.450 21.265 ; 
            RECT 21.190 15.215 21.450 21.265 ; 
            RECT 21.690 5.865 21.950 11.915 ; 
            RECT 21.690 5.865 21.950 12.715 ; 
            RECT 21.690 14.415 21.950 21.265 ; 
            RECT 21.690 15.215 21.950 21.265 ; 
            RECT 23.395 3.245 23.805 23.885 ; 
            RECT 24.515 2.125 24.925 25.005 ; 
            RECT 26.105 0.535 26.515 26.595 ; 
        LAYER met2 ;
            RECT 3.745 3.745 22.895 4.145 ; 
            RECT 3.745 4.445 22.895 4.845 ; 
            RECT 3.745 22.285 22.895 22.685 ; 
            RECT 3.745 22.985 22.895 23.385 ; 
    END 
END rx_quad_tub 
END LIBRARY 

