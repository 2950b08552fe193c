# guarded_timing_capacitor, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO guarded_timing_capacitor
    CLASS BLOCK  ;
    FOREIGN guarded_timing_capacitor  ;
    ORIGIN 0 0 ;
    SIZE 217.05 BY 104.07 ;
    PIN TOPA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 12.825 99.535 204.225 102.535 ; 
        END 
    END TOPA 
    PIN BOTA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.535 99.535 215.515 102.535 ; 
        END 
    END BOTA 
    PIN TOPB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 30.225 1.535 186.825 4.535 ; 
        END 
    END TOPB 
    PIN BOTB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 23.235 1.535 193.815 4.535 ; 
        END 
    END BOTB 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 107.525 0.125 109.525 0.535 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.125 0.125 216.925 0.535 ; 
            RECT 0.125 103.535 216.925 103.945 ; 
            RECT 0.125 0.535 0.535 103.535 ; 
            RECT 216.515 0.535 216.925 103.535 ; 
        LAYER met1 ;
            RECT 0.125 0.125 216.925 0.535 ; 
            RECT 0.125 103.535 216.925 103.945 ; 
            RECT 0.125 0.535 0.535 103.535 ; 
            RECT 216.515 0.535 216.925 103.535 ; 
        LAYER met3 ;
            RECT 1.535 5.745 21.815 102.535 ; 
            RECT 1.535 52.035 22.015 98.325 ; 
            RECT 23.235 1.535 56.215 98.325 ; 
            RECT 23.035 5.745 56.415 52.035 ; 
            RECT 57.635 5.745 90.615 102.535 ; 
            RECT 57.435 52.035 90.815 98.325 ; 
            RECT 92.035 1.535 125.015 98.325 ; 
            RECT 91.835 5.745 125.215 52.035 ; 
            RECT 126.435 5.745 159.415 102.535 ; 
            RECT 126.235 52.035 159.615 98.325 ; 
            RECT 160.835 1.535 193.815 98.325 ; 
            RECT 160.635 5.745 194.015 52.035 ; 
            RECT 195.235 5.745 215.515 102.535 ; 
            RECT 195.035 52.035 215.515 98.325 ; 
            RECT 1.535 99.535 215.515 102.535 ; 
            RECT 23.235 1.535 193.815 4.535 ; 
        LAYER met4 ;
            RECT 12.825 17.035 14.825 102.535 ; 
            RECT 30.225 1.535 32.225 87.035 ; 
            RECT 47.225 1.535 49.225 87.035 ; 
            RECT 64.625 17.035 66.625 102.535 ; 
            RECT 81.625 17.035 83.625 102.535 ; 
            RECT 99.025 1.535 101.025 87.035 ; 
            RECT 116.025 1.535 118.025 87.035 ; 
            RECT 133.425 17.035 135.425 102.535 ; 
            RECT 150.425 17.035 152.425 102.535 ; 
            RECT 167.825 1.535 169.825 87.035 ; 
            RECT 184.825 1.535 186.825 87.035 ; 
            RECT 202.225 17.035 204.225 102.535 ; 
            RECT 12.825 99.535 204.225 102.535 ; 
            RECT 30.225 1.535 186.825 4.535 ; 
            RECT 6.11 8.42 6.44 9.7 ; 
            RECT 6.11 94.37 6.44 95.65 ; 
            RECT 23.51 8.42 23.84 9.7 ; 
            RECT 23.51 94.37 23.84 95.65 ; 
            RECT 40.51 8.42 40.84 9.7 ; 
            RECT 40.51 94.37 40.84 95.65 ; 
            RECT 57.91 8.42 58.24 9.7 ; 
            RECT 57.91 94.37 58.24 95.65 ; 
            RECT 74.91 8.42 75.24 9.7 ; 
            RECT 74.91 94.37 75.24 95.65 ; 
            RECT 92.31 8.42 92.64 9.7 ; 
            RECT 92.31 94.37 92.64 95.65 ; 
            RECT 109.31 8.42 109.64 9.7 ; 
            RECT 109.31 94.37 109.64 95.65 ; 
            RECT 126.71 8.42 127.04 9.7 ; 
            RECT 126.71 94.37 127.04 95.65 ; 
            RECT 143.71 8.42 144.04 9.7 ; 
            RECT 143.71 94.37 144.04 95.65 ; 
            RECT 161.11 8.42 161.44 9.7 ; 
            RECT 161.11 94.37 161.44 95.65 ; 
            RECT 178.11 8.42 178.44 9.7 ; 
            RECT 178.11 94.37 178.44 95.65 ; 
            RECT 195.51 8.42 195.84 9.7 ; 
            RECT 195.51 94.37 195.84 95.65 ; 
            RECT 4.21 10.32 5.49 10.65 ; 
            RECT 4.21 27.32 5.49 27.65 ; 
            RECT 4.21 44.32 5.49 44.65 ; 
            RECT 4.21 61.32 5.49 61.65 ; 
            RECT 4.21 78.32 5.49 78.65 ; 
            RECT 4.21 6.02 5.49 6.35 ; 
            RECT 4.21 95.32 5.49 95.65 ; 
            RECT 211.56 10.32 212.84 10.65 ; 
            RECT 211.56 27.32 212.84 27.65 ; 
            RECT 211.56 44.32 212.84 44.65 ; 
            RECT 211.56 61.32 212.84 61.65 ; 
            RECT 211.56 78.32 212.84 78.65 ; 
            RECT 211.56 6.02 212.84 6.35 ; 
            RECT 211.56 95.32 212.84 95.65 ; 
    END 
END guarded_timing_capacitor 
END LIBRARY 

