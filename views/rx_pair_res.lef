VERSION 5.8 ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO rx_pair_res
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 27.270 BY 15.850 ;
    PIN PA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 3.835 26.235 4.235 ; 
                RECT 5.985 12.455 8.835 14.615 ; 
                RECT 18.435 12.455 21.285 14.615 ; 
        END 
    END PA 
    PIN NA 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 3.135 26.235 3.535 ; 
                RECT 5.985 4.935 8.835 7.095 ; 
                RECT 18.435 4.935 21.285 7.095 ; 
        END 
    END NA 
    PIN PB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 2.435 26.235 2.835 ; 
                RECT 10.135 12.455 12.985 14.615 ; 
                RECT 14.285 12.455 17.135 14.615 ; 
        END 
    END PB 
    PIN NB 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 1.035 1.735 26.235 2.135 ; 
                RECT 10.135 4.935 12.985 7.095 ; 
                RECT 14.285 4.935 17.135 7.095 ; 
        END 
    END NB 
    PIN B 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 27.145 0.535 ; 
            LAYER met2 ;
                RECT 1.035 1.035 26.235 1.435 ; 
                RECT 1.835 4.935 4.685 7.095 ; 
                RECT 1.835 12.455 4.685 14.615 ; 
                RECT 22.585 4.935 25.435 7.095 ; 
                RECT 22.585 12.455 25.435 14.615 ; 
        END 
    END B 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 27.145 0.535 ; 
            RECT 0.125 0.535 0.535 15.315 ; 
            RECT 0.125 15.315 27.145 15.725 ; 
            RECT 1.835 4.935 4.685 7.095 ; 
            RECT 1.835 12.455 4.685 14.615 ; 
            RECT 5.985 4.935 8.835 7.095 ; 
            RECT 5.985 12.455 8.835 14.615 ; 
            RECT 10.135 4.935 12.985 7.095 ; 
            RECT 10.135 12.455 12.985 14.615 ; 
            RECT 14.285 4.935 17.135 7.095 ; 
            RECT 14.285 12.455 17.135 14.615 ; 
            RECT 18.435 4.935 21.285 7.095 ; 
            RECT 18.435 12.455 21.285 14.615 ; 
            RECT 22.585 4.935 25.435 7.095 ; 
            RECT 22.585 12.455 25.435 14.615 ; 
            RECT 26.735 0.535 27.145 15.315 ; 
        LAYER met1 ;
            RECT 0.125 0.535 0.535 15.315 ; 
            RECT 0.125 15.315 27.145 15.725 ; 
            RECT 1.835 4.935 4.685 7.095 ; 
            RECT 1.835 12.455 4.685 14.615 ; 
            RECT 5.985 4.935 8.835 7.095 ; 
            RECT 5.985 12.455 8.835 14.615 ; 
            RECT 10.135 4.935 12.985 7.095 ; 
            RECT 10.135 12.455 12.985 14.615 ; 
            RECT 14.285 4.935 17.135 7.095 ; 
            RECT 14.285 12.455 17.135 14.615 ; 
            RECT 18.435 4.935 21.285 7.095 ; 
            RECT 18.435 12.455 21.285 14.615 ; 
            RECT 22.585 4.935 25.435 7.095 ; 
            RECT 22.585 12.455 25.435 14.615 ; 
            RECT 26.735 0.535 27.145 15.315 ; 
        LAYER met2 ;
            RECT 0.170 1.035 27.100 1.435 ; 
        LAYER met3 ;
            RECT 1.965 1.065 2.305 6.185 ; 
            RECT 4.215 1.065 4.555 13.705 ; 
            RECT 6.115 3.165 6.455 6.185 ; 
            RECT 8.365 3.865 8.705 13.705 ; 
            RECT 10.265 1.765 10.605 6.185 ; 
            RECT 12.515 2.465 12.855 13.705 ; 
            RECT 14.415 1.765 14.755 6.185 ; 
            RECT 16.665 2.465 17.005 13.705 ; 
            RECT 18.565 3.165 18.905 6.185 ; 
            RECT 20.815 3.865 21.155 13.705 ; 
            RECT 22.715 1.065 23.055 6.185 ; 
            RECT 24.965 1.065 25.305 13.705 ; 
    END 
END rx_pair_res 
END LIBRARY 

