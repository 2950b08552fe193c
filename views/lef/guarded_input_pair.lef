# guarded_input_pair, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO guarded_input_pair
    CLASS BLOCK  ;
    FOREIGN guarded_input_pair  ;
    ORIGIN 0 0 ;
    SIZE 38.31 BY 21.69 ;
    PIN INP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 33.185 18.125 33.445 19.125 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 33.645 18.125 33.905 19.125 ; 
        END 
    END INN 
    PIN DP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 34.105 18.125 34.365 19.125 ; 
        END 
    END DP 
    PIN DN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 34.565 18.125 34.825 19.125 ; 
        END 
    END DN 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 35.025 18.125 35.285 19.125 ; 
        END 
    END TAIL 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 18.155 1.645 20.155 2.055 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 18.155 0.125 20.155 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 3.715 3.93 3.885 6.64 ; 
            RECT 8.005 3.93 8.175 6.64 ; 
            RECT 12.295 3.93 12.465 6.64 ; 
            RECT 16.585 3.93 16.755 6.64 ; 
            RECT 20.875 3.93 21.045 6.64 ; 
            RECT 25.165 3.93 25.335 6.64 ; 
            RECT 29.455 3.93 29.625 6.64 ; 
            RECT 5.78 6.94 6.11 7.27 ; 
            RECT 10.07 6.94 10.4 7.27 ; 
            RECT 14.36 6.94 14.69 7.27 ; 
            RECT 22.94 6.94 23.27 7.27 ; 
            RECT 27.23 6.94 27.56 7.27 ; 
            RECT 3.715 14.14 3.885 16.85 ; 
            RECT 8.005 14.14 8.175 16.85 ; 
            RECT 12.295 14.14 12.465 16.85 ; 
            RECT 16.585 14.14 16.755 16.85 ; 
            RECT 20.875 14.14 21.045 16.85 ; 
            RECT 25.165 14.14 25.335 16.85 ; 
            RECT 29.455 14.14 29.625 16.85 ; 
            RECT 5.78 13.51 6.11 13.84 ; 
            RECT 10.07 13.51 10.4 13.84 ; 
            RECT 14.36 13.51 14.69 13.84 ; 
            RECT 22.94 13.51 23.27 13.84 ; 
            RECT 27.23 13.51 27.56 13.84 ; 
            RECT 2.745 2.745 30.595 3.155 ; 
            RECT 2.745 17.625 30.595 18.035 ; 
            RECT 2.745 3.155 3.155 17.625 ; 
            RECT 30.185 3.155 30.595 17.625 ; 
            RECT 1.645 1.645 36.665 2.055 ; 
            RECT 1.645 19.635 36.665 20.045 ; 
            RECT 1.645 2.055 2.055 19.635 ; 
            RECT 36.255 2.055 36.665 19.635 ; 
            RECT 0.125 0.125 38.185 0.535 ; 
            RECT 0.125 21.155 38.185 21.565 ; 
            RECT 0.125 0.535 0.535 21.155 ; 
            RECT 37.775 0.535 38.185 21.155 ; 
        LAYER met1 ;
            RECT 3.67 3.88 3.93 6.69 ; 
            RECT 7.96 3.88 8.22 6.69 ; 
            RECT 12.25 3.88 12.51 6.69 ; 
            RECT 16.54 3.88 16.8 6.69 ; 
            RECT 20.83 3.88 21.09 6.69 ; 
            RECT 25.12 3.88 25.38 6.69 ; 
            RECT 29.41 3.88 29.67 6.69 ; 
            RECT 5.815 6.96 6.075 7.25 ; 
            RECT 10.105 6.96 10.365 7.25 ; 
            RECT 14.395 6.96 14.655 7.25 ; 
            RECT 22.975 6.96 23.235 7.25 ; 
            RECT 27.265 6.96 27.525 7.25 ; 
            RECT 3.67 3.88 3.93 8.27 ; 
            RECT 7.96 3.88 8.22 8.27 ; 
            RECT 12.25 3.88 12.51 7.79 ; 
            RECT 16.54 3.88 16.8 8.75 ; 
            RECT 20.83 3.88 21.09 7.79 ; 
            RECT 25.12 3.88 25.38 8.27 ; 
            RECT 29.41 3.88 29.67 8.27 ; 
            RECT 5.815 6.96 6.075 9.23 ; 
            RECT 10.105 6.96 10.365 10.19 ; 
            RECT 14.395 6.96 14.655 9.71 ; 
            RECT 22.975 6.96 23.235 10.19 ; 
            RECT 27.265 6.96 27.525 9.23 ; 
            RECT 3.67 14.09 3.93 16.9 ; 
            RECT 7.96 14.09 8.22 16.9 ; 
            RECT 12.25 14.09 12.51 16.9 ; 
            RECT 16.54 14.09 16.8 16.9 ; 
            RECT 20.83 14.09 21.09 16.9 ; 
            RECT 25.12 14.09 25.38 16.9 ; 
            RECT 29.41 14.09 29.67 16.9 ; 
            RECT 5.815 13.53 6.075 13.82 ; 
            RECT 10.105 13.53 10.365 13.82 ; 
            RECT 14.395 13.53 14.655 13.82 ; 
            RECT 22.975 13.53 23.235 13.82 ; 
            RECT 27.265 13.53 27.525 13.82 ; 
            RECT 3.67 11.55 3.93 16.9 ; 
            RECT 7.96 11.55 8.22 16.9 ; 
            RECT 12.25 10.59 12.51 16.9 ; 
            RECT 16.54 11.07 16.8 16.9 ; 
            RECT 20.83 10.59 21.09 16.9 ; 
            RECT 25.12 11.55 25.38 16.9 ; 
            RECT 29.41 11.55 29.67 16.9 ; 
            RECT 5.815 12.03 6.075 13.82 ; 
            RECT 10.105 12.51 10.365 13.82 ; 
            RECT 14.395 12.99 14.655 13.82 ; 
            RECT 22.975 12.51 23.235 13.82 ; 
            RECT 27.265 12.03 27.525 13.82 ; 
            RECT 33.185 9.73 33.445 19.125 ; 
            RECT 33.645 9.25 33.905 19.125 ; 
            RECT 34.105 7.81 34.365 19.125 ; 
            RECT 34.565 8.29 34.825 19.125 ; 
            RECT 35.025 7.33 35.285 19.125 ; 
            RECT 35.485 8.77 35.745 19.125 ; 
            RECT 30.23 8.91 30.55 9.23 ; 
            RECT 30.23 12.03 30.55 12.35 ; 
            RECT 1.645 1.645 36.665 2.055 ; 
            RECT 1.645 19.635 36.665 20.045 ; 
            RECT 1.645 2.055 2.055 19.635 ; 
            RECT 36.255 2.055 36.665 19.635 ; 
            RECT 0.125 0.125 38.185 0.535 ; 
            RECT 0.125 21.155 38.185 21.565 ; 
            RECT 0.125 0.535 0.535 21.155 ; 
            RECT 37.775 0.535 38.185 21.155 ; 
        LAYER met2 ;
            RECT 3.655 7.47 35.285 7.79 ; 
            RECT 3.655 7.95 34.365 8.27 ; 
            RECT 3.655 8.43 34.825 8.75 ; 
            RECT 3.655 8.91 35.745 9.23 ; 
            RECT 3.655 9.39 33.905 9.71 ; 
            RECT 3.655 9.87 33.445 10.19 ; 
            RECT 3.655 10.59 35.285 10.91 ; 
            RECT 3.655 11.07 34.365 11.39 ; 
            RECT 3.655 11.55 34.825 11.87 ; 
            RECT 3.655 12.03 35.745 12.35 ; 
            RECT 3.655 12.51 33.905 12.83 ; 
            RECT 3.655 12.99 33.445 13.31 ; 
    END 
END guarded_input_pair 
END LIBRARY 

