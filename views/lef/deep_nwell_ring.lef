# deep_nwell_ring, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO deep_nwell_ring
    CLASS BLOCK  ;
    FOREIGN deep_nwell_ring  ;
    ORIGIN 0 0 ;
    SIZE 22.86 BY 12.86 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 10.43 0.51 12.43 0.92 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 0.51 0.51 22.35 0.92 ; 
            RECT 0.51 11.94 22.35 12.35 ; 
            RECT 0.51 0.92 0.92 11.94 ; 
            RECT 21.94 0.92 22.35 11.94 ; 
        LAYER met1 ;
            RECT 0.51 0.51 22.35 0.92 ; 
            RECT 0.51 11.94 22.35 12.35 ; 
            RECT 0.51 0.92 0.92 11.94 ; 
            RECT 21.94 0.92 22.35 11.94 ; 
    END 
END deep_nwell_ring 
END LIBRARY 

