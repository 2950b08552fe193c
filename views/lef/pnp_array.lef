# pnp_array, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO pnp_array
    CLASS BLOCK  ;
    FOREIGN pnp_array  ;
    ORIGIN 0 0 ;
    SIZE 21.62 BY 21.62 ;
    PIN C 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 20.225 0.125 21.495 21.495 ; 
        END 
    END C 
    PIN B 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 10.51 1.395 11.11 ; 
        END 
    END B 
    PIN E8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.81 0.36 17.01 1.16 ; 
        END 
    END E8 
    PIN E1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 11.31 20.225 12.11 21.495 ; 
        END 
    END E1 
    OBS 
        LAYER li1 ;
            RECT 2.41 2.41 5.81 5.81 ; 
            RECT 1.705 1.705 6.515 2.065 ; 
            RECT 1.705 6.155 6.515 6.515 ; 
            RECT 1.705 2.065 2.065 6.155 ; 
            RECT 6.155 2.065 6.515 6.155 ; 
            RECT 2.41 9.11 5.81 12.51 ; 
            RECT 1.705 8.405 6.515 8.765 ; 
            RECT 1.705 12.855 6.515 13.215 ; 
            RECT 1.705 8.765 2.065 12.855 ; 
            RECT 6.155 8.765 6.515 12.855 ; 
            RECT 2.41 15.81 5.81 19.21 ; 
            RECT 1.705 15.105 6.515 15.465 ; 
            RECT 1.705 19.555 6.515 19.915 ; 
            RECT 1.705 15.465 2.065 19.555 ; 
            RECT 6.155 15.465 6.515 19.555 ; 
            RECT 9.11 2.41 12.51 5.81 ; 
            RECT 8.405 1.705 13.215 2.065 ; 
            RECT 8.405 6.155 13.215 6.515 ; 
            RECT 8.405 2.065 8.765 6.155 ; 
            RECT 12.855 2.065 13.215 6.155 ; 
            RECT 9.11 9.11 12.51 12.51 ; 
            RECT 8.405 8.405 13.215 8.765 ; 
            RECT 8.405 12.855 13.215 13.215 ; 
            RECT 8.405 8.765 8.765 12.855 ; 
            RECT 12.855 8.765 13.215 12.855 ; 
            RECT 9.11 15.81 12.51 19.21 ; 
            RECT 8.405 15.105 13.215 15.465 ; 
            RECT 8.405 19.555 13.215 19.915 ; 
            RECT 8.405 15.465 8.765 19.555 ; 
            RECT 12.855 15.465 13.215 19.555 ; 
            RECT 15.81 2.41 19.21 5.81 ; 
            RECT 15.105 1.705 19.915 2.065 ; 
            RECT 15.105 6.155 19.915 6.515 ; 
            RECT 15.105 2.065 15.465 6.155 ; 
            RECT 19.555 2.065 19.915 6.155 ; 
            RECT 15.81 9.11 19.21 12.51 ; 
            RECT 15.105 8.405 19.915 8.765 ; 
            RECT 15.105 12.855 19.915 13.215 ; 
            RECT 15.105 8.765 15.465 12.855 ; 
            RECT 19.555 8.765 19.915 12.855 ; 
            RECT 15.81 15.81 19.21 19.21 ; 
            RECT 15.105 15.105 19.915 15.465 ; 
            RECT 15.105 19.555 19.915 19.915 ; 
            RECT 15.105 15.465 15.465 19.555 ; 
            RECT 19.555 15.465 19.915 19.555 ; 
            RECT 0.125 0.125 21.495 1.395 ; 
            RECT 0.125 6.825 21.495 8.095 ; 
            RECT 0.125 13.525 21.495 14.795 ; 
            RECT 0.125 20.225 21.495 21.495 ; 
            RECT 0.125 1.395 1.395 6.825 ; 
            RECT 0.125 8.095 1.395 13.525 ; 
            RECT 0.125 14.795 1.395 20.225 ; 
            RECT 6.825 1.395 8.095 6.825 ; 
            RECT 6.825 8.095 8.095 13.525 ; 
            RECT 6.825 14.795 8.095 20.225 ; 
            RECT 13.525 1.395 14.795 6.825 ; 
            RECT 13.525 8.095 14.795 13.525 ; 
            RECT 13.525 14.795 14.795 20.225 ; 
            RECT 20.225 1.395 21.495 6.825 ; 
            RECT 20.225 8.095 21.495 13.525 ; 
            RECT 20.225 14.795 21.495 20.225 ; 
        LAYER met1 ;
            RECT 2.51 2.51 5.71 5.71 ; 
            RECT 1.705 1.705 6.515 2.065 ; 
            RECT 1.705 6.155 6.515 6.515 ; 
            RECT 1.705 2.065 2.065 6.155 ; 
            RECT 6.155 2.065 6.515 6.155 ; 
            RECT 2.51 9.21 5.71 12.41 ; 
            RECT 1.705 8.405 6.515 8.765 ; 
            RECT 1.705 12.855 6.515 13.215 ; 
            RECT 1.705 8.765 2.065 12.855 ; 
            RECT 6.155 8.765 6.515 12.855 ; 
            RECT 2.51 15.91 5.71 19.11 ; 
            RECT 1.705 15.105 6.515 15.465 ; 
            RECT 1.705 19.555 6.515 19.915 ; 
            RECT 1.705 15.465 2.065 19.555 ; 
            RECT 6.155 15.465 6.515 19.555 ; 
            RECT 9.21 2.51 12.41 5.71 ; 
            RECT 8.405 1.705 13.215 2.065 ; 
            RECT 8.405 6.155 13.215 6.515 ; 
            RECT 8.405 2.065 8.765 6.155 ; 
            RECT 12.855 2.065 13.215 6.155 ; 
            RECT 9.21 9.21 12.41 12.41 ; 
            RECT 8.405 8.405 13.215 8.765 ; 
            RECT 8.405 12.855 13.215 13.215 ; 
            RECT 8.405 8.765 8.765 12.855 ; 
            RECT 12.855 8.765 13.215 12.855 ; 
            RECT 9.21 15.91 12.41 19.11 ; 
            RECT 8.405 15.105 13.215 15.465 ; 
            RECT 8.405 19.555 13.215 19.915 ; 
            RECT 8.405 15.465 8.765 19.555 ; 
            RECT 12.855 15.465 13.215 19.555 ; 
            RECT 15.91 2.51 19.11 5.71 ; 
            RECT 15.105 1.705 19.915 2.065 ; 
            RECT 15.105 6.155 19.915 6.515 ; 
            RECT 15.105 2.065 15.465 6.155 ; 
            RECT 19.555 2.065 19.915 6.155 ; 
            RECT 15.91 9.21 19.11 12.41 ; 
            RECT 15.105 8.405 19.915 8.765 ; 
            RECT 15.105 12.855 19.915 13.215 ; 
            RECT 15.105 8.765 15.465 12.855 ; 
            RECT 19.555 8.765 19.915 12.855 ; 
            RECT 15.91 15.91 19.11 19.11 ; 
            RECT 15.105 15.105 19.915 15.465 ; 
            RECT 15.105 19.555 19.915 19.915 ; 
            RECT 15.105 15.465 15.465 19.555 ; 
            RECT 19.555 15.465 19.915 19.555 ; 
            RECT 6.155 3.81 8.765 4.41 ; 
            RECT 3.81 6.155 4.41 8.765 ; 
            RECT 6.155 10.51 8.765 11.11 ; 
            RECT 3.81 12.855 4.41 15.465 ; 
            RECT 6.155 17.21 8.765 17.81 ; 
            RECT 12.855 3.81 15.465 4.41 ; 
            RECT 10.51 6.155 11.11 8.765 ; 
            RECT 12.855 10.51 15.465 11.11 ; 
            RECT 10.51 12.855 11.11 15.465 ; 
            RECT 12.855 17.21 15.465 17.81 ; 
            RECT 17.21 6.155 17.81 8.765 ; 
            RECT 17.21 12.855 17.81 15.465 ; 
            RECT 1.395 10.51 2.065 11.11 ; 
        LAYER met2 ;
            RECT 2.81 0.36 3.61 19.11 ; 
            RECT 9.51 0.36 10.31 19.11 ; 
            RECT 16.21 0.36 17.01 19.11 ; 
            RECT 11.31 9.21 12.11 20.225 ; 
    END 
END pnp_array 
END LIBRARY 

