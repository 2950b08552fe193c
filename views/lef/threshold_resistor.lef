# threshold_resistor, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO threshold_resistor
    CLASS BLOCK  ;
    FOREIGN threshold_resistor  ;
    ORIGIN 0 0 ;
    SIZE 9.66 BY 141.795 ;
    PIN T0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.195 1.05 2.425 3.14 ; 
        END 
    END T0 
    PIN T1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.195 138.655 2.985 140.745 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.755 1.05 3.545 3.14 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.315 138.655 4.105 140.745 ; 
        END 
    END T3 
    PIN T4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.875 1.05 4.665 3.14 ; 
        END 
    END T4 
    PIN T5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.435 138.655 5.225 140.745 ; 
        END 
    END T5 
    PIN T6 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.995 1.05 5.785 3.14 ; 
        END 
    END T6 
    PIN T7 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.555 138.655 6.345 140.745 ; 
        END 
    END T7 
    PIN T8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.115 1.05 6.905 3.14 ; 
        END 
    END T8 
    PIN T9 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.675 138.655 7.465 140.745 ; 
        END 
    END T9 
    PIN T10 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.235 1.05 7.465 3.14 ; 
        END 
    END T10 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 0.125 9.535 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 1.015 1.015 1.365 3.175 ; 
            RECT 1.015 138.62 1.365 140.78 ; 
            RECT 1.575 1.015 1.925 3.175 ; 
            RECT 1.575 138.62 1.925 140.78 ; 
            RECT 2.135 1.015 2.485 3.175 ; 
            RECT 2.135 138.62 2.485 140.78 ; 
            RECT 2.695 1.015 3.045 3.175 ; 
            RECT 2.695 138.62 3.045 140.78 ; 
            RECT 3.255 1.015 3.605 3.175 ; 
            RECT 3.255 138.62 3.605 140.78 ; 
            RECT 3.815 1.015 4.165 3.175 ; 
            RECT 3.815 138.62 4.165 140.78 ; 
            RECT 4.375 1.015 4.725 3.175 ; 
            RECT 4.375 138.62 4.725 140.78 ; 
            RECT 4.935 1.015 5.285 3.175 ; 
            RECT 4.935 138.62 5.285 140.78 ; 
            RECT 5.495 1.015 5.845 3.175 ; 
            RECT 5.495 138.62 5.845 140.78 ; 
            RECT 6.055 1.015 6.405 3.175 ; 
            RECT 6.055 138.62 6.405 140.78 ; 
            RECT 6.615 1.015 6.965 3.175 ; 
            RECT 6.615 138.62 6.965 140.78 ; 
            RECT 7.175 1.015 7.525 3.175 ; 
            RECT 7.175 138.62 7.525 140.78 ; 
            RECT 7.735 1.015 8.085 3.175 ; 
            RECT 7.735 138.62 8.085 140.78 ; 
            RECT 8.295 1.015 8.645 3.175 ; 
            RECT 8.295 138.62 8.645 140.78 ; 
            RECT 0.125 0.125 9.535 0.535 ; 
            RECT 0.125 141.26 9.535 141.67 ; 
            RECT 0.125 0.535 0.535 141.26 ; 
            RECT 9.125 0.535 9.535 141.26 ; 
        LAYER met1 ;
            RECT 1.075 1.05 1.305 3.14 ; 
            RECT 1.075 138.655 1.305 140.745 ; 
            RECT 1.635 1.05 1.865 3.14 ; 
            RECT 1.635 138.655 1.865 140.745 ; 
            RECT 2.195 1.05 2.425 3.14 ; 
            RECT 2.195 138.655 2.425 140.745 ; 
            RECT 2.755 1.05 2.985 3.14 ; 
            RECT 2.755 138.655 2.985 140.745 ; 
            RECT 3.315 1.05 3.545 3.14 ; 
            RECT 3.315 138.655 3.545 140.745 ; 
            RECT 3.875 1.05 4.105 3.14 ; 
            RECT 3.875 138.655 4.105 140.745 ; 
            RECT 4.435 1.05 4.665 3.14 ; 
            RECT 4.435 138.655 4.665 140.745 ; 
            RECT 4.995 1.05 5.225 3.14 ; 
            RECT 4.995 138.655 5.225 140.745 ; 
            RECT 5.555 1.05 5.785 3.14 ; 
            RECT 5.555 138.655 5.785 140.745 ; 
            RECT 6.115 1.05 6.345 3.14 ; 
            RECT 6.115 138.655 6.345 140.745 ; 
            RECT 6.675 1.05 6.905 3.14 ; 
            RECT 6.675 138.655 6.905 140.745 ; 
            RECT 7.235 1.05 7.465 3.14 ; 
            RECT 7.235 138.655 7.465 140.745 ; 
            RECT 7.795 1.05 8.025 3.14 ; 
            RECT 7.795 138.655 8.025 140.745 ; 
            RECT 8.355 1.05 8.585 3.14 ; 
            RECT 8.355 138.655 8.585 140.745 ; 
            RECT 0.125 0.125 9.535 0.535 ; 
            RECT 0.125 141.26 9.535 141.67 ; 
            RECT 0.125 0.535 0.535 141.26 ; 
            RECT 9.125 0.535 9.535 141.26 ; 
            RECT 0.125 1.05 1.865 3.14 ; 
            RECT 0.125 138.655 1.865 140.745 ; 
            RECT 7.795 1.05 9.535 3.14 ; 
            RECT 7.795 138.655 9.535 140.745 ; 
            RECT 2.195 1.05 2.425 3.14 ; 
            RECT 2.195 138.655 2.985 140.745 ; 
            RECT 2.755 1.05 3.545 3.14 ; 
            RECT 3.315 138.655 4.105 140.745 ; 
            RECT 3.875 1.05 4.665 3.14 ; 
            RECT 4.435 138.655 5.225 140.745 ; 
            RECT 4.995 1.05 5.785 3.14 ; 
            RECT 5.555 138.655 6.345 140.745 ; 
            RECT 6.115 1.05 6.905 3.14 ; 
            RECT 6.675 138.655 7.465 140.745 ; 
            RECT 7.235 1.05 7.465 3.14 ; 
    END 
END threshold_resistor 
END LIBRARY 

