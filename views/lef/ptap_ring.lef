# ptap_ring, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO ptap_ring
    CLASS BLOCK  ;
    FOREIGN ptap_ring  ;
    ORIGIN 0 0 ;
    SIZE 21.07 BY 11.07 ;
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 9.535 0.125 11.535 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 20.945 0.535 ; 
            RECT 0.125 10.535 20.945 10.945 ; 
            RECT 0.125 0.535 0.535 10.535 ; 
            RECT 20.535 0.535 20.945 10.535 ; 
        LAYER met1 ;
            RECT 0.125 0.125 20.945 0.535 ; 
            RECT 0.125 10.535 20.945 10.945 ; 
            RECT 0.125 0.535 0.535 10.535 ; 
            RECT 20.535 0.535 20.945 10.535 ; 
    END 
END ptap_ring 
END LIBRARY 

