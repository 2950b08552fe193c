# input_pair, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO input_pair
    CLASS BLOCK  ;
    FOREIGN input_pair  ;
    ORIGIN 0 0 ;
    SIZE 33.18 BY 16.56 ;
    PIN INP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 30.62 15.56 30.88 16.56 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 31.08 15.56 31.34 16.56 ; 
        END 
    END INN 
    PIN DP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 31.54 15.56 31.8 16.56 ; 
        END 
    END DP 
    PIN DN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 32 15.56 32.26 16.56 ; 
        END 
    END DN 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 32.46 15.56 32.72 16.56 ; 
        END 
    END TAIL 
    PIN BODY 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 32.92 15.56 33.18 16.56 ; 
        END 
    END BODY 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.365 1.32 4.075 ; 
            RECT 5.44 1.365 5.61 4.075 ; 
            RECT 9.73 1.365 9.9 4.075 ; 
            RECT 14.02 1.365 14.19 4.075 ; 
            RECT 18.31 1.365 18.48 4.075 ; 
            RECT 22.6 1.365 22.77 4.075 ; 
            RECT 26.89 1.365 27.06 4.075 ; 
            RECT 3.215 4.375 3.545 4.705 ; 
            RECT 7.505 4.375 7.835 4.705 ; 
            RECT 11.795 4.375 12.125 4.705 ; 
            RECT 20.375 4.375 20.705 4.705 ; 
            RECT 24.665 4.375 24.995 4.705 ; 
            RECT 1.15 11.575 1.32 14.285 ; 
            RECT 5.44 11.575 5.61 14.285 ; 
            RECT 9.73 11.575 9.9 14.285 ; 
            RECT 14.02 11.575 14.19 14.285 ; 
            RECT 18.31 11.575 18.48 14.285 ; 
            RECT 22.6 11.575 22.77 14.285 ; 
            RECT 26.89 11.575 27.06 14.285 ; 
            RECT 3.215 10.945 3.545 11.275 ; 
            RECT 7.505 10.945 7.835 11.275 ; 
            RECT 11.795 10.945 12.125 11.275 ; 
            RECT 20.375 10.945 20.705 11.275 ; 
            RECT 24.665 10.945 24.995 11.275 ; 
            RECT 0.18 0.18 28.03 0.59 ; 
            RECT 0.18 15.06 28.03 15.47 ; 
            RECT 0.18 0.59 0.59 15.06 ; 
            RECT 27.62 0.59 28.03 15.06 ; 
        LAYER met1 ;
            RECT 1.105 1.315 1.365 4.125 ; 
            RECT 5.395 1.315 5.655 4.125 ; 
            RECT 9.685 1.315 9.945 4.125 ; 
            RECT 13.975 1.315 14.235 4.125 ; 
            RECT 18.265 1.315 18.525 4.125 ; 
            RECT 22.555 1.315 22.815 4.125 ; 
            RECT 26.845 1.315 27.105 4.125 ; 
            RECT 3.25 4.395 3.51 4.685 ; 
            RECT 7.54 4.395 7.8 4.685 ; 
            RECT 11.83 4.395 12.09 4.685 ; 
            RECT 20.41 4.395 20.67 4.685 ; 
            RECT 24.7 4.395 24.96 4.685 ; 
            RECT 1.105 1.315 1.365 5.705 ; 
            RECT 5.395 1.315 5.655 5.705 ; 
            RECT 9.685 1.315 9.945 5.225 ; 
            RECT 13.975 1.315 14.235 6.185 ; 
            RECT 18.265 1.315 18.525 5.225 ; 
            RECT 22.555 1.315 22.815 5.705 ; 
            RECT 26.845 1.315 27.105 5.705 ; 
            RECT 3.25 4.395 3.51 6.665 ; 
            RECT 7.54 4.395 7.8 7.625 ; 
            RECT 11.83 4.395 12.09 7.145 ; 
            RECT 20.41 4.395 20.67 7.625 ; 
            RECT 24.7 4.395 24.96 6.665 ; 
            RECT 1.105 11.525 1.365 14.335 ; 
            RECT 5.395 11.525 5.655 14.335 ; 
            RECT 9.685 11.525 9.945 14.335 ; 
            RECT 13.975 11.525 14.235 14.335 ; 
            RECT 18.265 11.525 18.525 14.335 ; 
            RECT 22.555 11.525 22.815 14.335 ; 
            RECT 26.845 11.525 27.105 14.335 ; 
            RECT 3.25 10.965 3.51 11.255 ; 
            RECT 7.54 10.965 7.8 11.255 ; 
            RECT 11.83 10.965 12.09 11.255 ; 
            RECT 20.41 10.965 20.67 11.255 ; 
            RECT 24.7 10.965 24.96 11.255 ; 
            RECT 1.105 8.985 1.365 14.335 ; 
            RECT 5.395 8.985 5.655 14.335 ; 
            RECT 9.685 8.025 9.945 14.335 ; 
            RECT 13.975 8.505 14.235 14.335 ; 
            RECT 18.265 8.025 18.525 14.335 ; 
            RECT 22.555 8.985 22.815 14.335 ; 
            RECT 26.845 8.985 27.105 14.335 ; 
            RECT 3.25 9.465 3.51 11.255 ; 
            RECT 7.54 9.945 7.8 11.255 ; 
            RECT 11.83 10.425 12.09 11.255 ; 
            RECT 20.41 9.945 20.67 11.255 ; 
            RECT 24.7 9.465 24.96 11.255 ; 
            RECT 30.62 7.165 30.88 16.56 ; 
            RECT 31.08 6.685 31.34 16.56 ; 
            RECT 31.54 5.245 31.8 16.56 ; 
            RECT 32 5.725 32.26 16.56 ; 
            RECT 32.46 4.765 32.72 16.56 ; 
            RECT 32.92 6.205 33.18 16.56 ; 
            RECT 27.665 6.345 27.985 6.665 ; 
            RECT 27.665 9.465 27.985 9.785 ; 
        LAYER met2 ;
            RECT 1.09 4.905 32.72 5.225 ; 
            RECT 1.09 5.385 31.8 5.705 ; 
            RECT 1.09 5.865 32.26 6.185 ; 
            RECT 1.09 6.345 33.18 6.665 ; 
            RECT 1.09 6.825 31.34 7.145 ; 
            RECT 1.09 7.305 30.88 7.625 ; 
            RECT 1.09 8.025 32.72 8.345 ; 
            RECT 1.09 8.505 31.8 8.825 ; 
            RECT 1.09 8.985 32.26 9.305 ; 
            RECT 1.09 9.465 33.18 9.785 ; 
            RECT 1.09 9.945 31.34 10.265 ; 
            RECT 1.09 10.425 30.88 10.745 ; 
    END 
END input_pair 
END LIBRARY 

