# rosc_floorplan, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO rosc_floorplan
    CLASS BLOCK  ;
    FOREIGN rosc_floorplan  ;
    ORIGIN 0 0 ;
    SIZE 220.05 BY 221.605 ;
    PIN TOPA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 14.325 216.07 205.725 219.07 ; 
        END 
    END TOPA 
    PIN BOTA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 3.035 216.07 217.015 219.07 ; 
        END 
    END BOTA 
    PIN TOPB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 31.725 118.07 188.325 121.07 ; 
        END 
    END TOPB 
    PIN BOTB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 24.735 118.07 195.315 121.07 ; 
        END 
    END BOTB 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 109.025 116.66 111.025 117.07 ; 
            LAYER met4 ;
                RECT 216.05 0 220.05 2 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met4 ;
                RECT 0 0 2 2 ; 
        END 
    END VDD 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.85 0 6.15 1 ; 
        END 
    END EN 
    PIN CODE2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 12.35 0 12.65 1 ; 
        END 
    END CODE2 
    PIN CODE1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 18.85 0 19.15 1 ; 
        END 
    END CODE1 
    PIN CODE0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 25.35 0 25.65 1 ; 
        END 
    END CODE0 
    PIN OUT 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.85 0 32.15 1 ; 
        END 
    END OUT 
    OBS 
        LAYER li1 ;
            RECT 1.625 116.66 218.425 117.07 ; 
            RECT 1.625 220.07 218.425 220.48 ; 
            RECT 1.625 117.07 2.035 220.07 ; 
            RECT 218.015 117.07 218.425 220.07 ; 
        LAYER met1 ;
            RECT 1.625 116.66 218.425 117.07 ; 
            RECT 1.625 220.07 218.425 220.48 ; 
            RECT 1.625 117.07 2.035 220.07 ; 
            RECT 218.015 117.07 218.425 220.07 ; 
            RECT 218.25 113.2 219.85 114.8 ; 
            RECT 218.025 113.2 219.85 117.07 ; 
        LAYER met2 ;
            RECT 218.25 113.2 219.85 114.8 ; 
        LAYER met3 ;
            RECT 3.035 122.28 23.315 219.07 ; 
            RECT 3.035 168.57 23.515 214.86 ; 
            RECT 24.735 118.07 57.715 214.86 ; 
            RECT 24.535 122.28 57.915 168.57 ; 
            RECT 59.135 122.28 92.115 219.07 ; 
            RECT 58.935 168.57 92.315 214.86 ; 
            RECT 93.535 118.07 126.515 214.86 ; 
            RECT 93.335 122.28 126.715 168.57 ; 
            RECT 127.935 122.28 160.915 219.07 ; 
            RECT 127.735 168.57 161.115 214.86 ; 
            RECT 162.335 118.07 195.315 214.86 ; 
            RECT 162.135 122.28 195.515 168.57 ; 
            RECT 196.735 122.28 217.015 219.07 ; 
            RECT 196.535 168.57 217.015 214.86 ; 
            RECT 3.035 216.07 217.015 219.07 ; 
            RECT 24.735 118.07 195.315 121.07 ; 
            RECT 218.25 113.2 219.85 114.8 ; 
        LAYER met4 ;
            RECT 14.325 133.57 16.325 219.07 ; 
            RECT 31.725 118.07 33.725 203.57 ; 
            RECT 48.725 118.07 50.725 203.57 ; 
            RECT 66.125 133.57 68.125 219.07 ; 
            RECT 83.125 133.57 85.125 219.07 ; 
            RECT 100.525 118.07 102.525 203.57 ; 
            RECT 117.525 118.07 119.525 203.57 ; 
            RECT 134.925 133.57 136.925 219.07 ; 
            RECT 151.925 133.57 153.925 219.07 ; 
            RECT 169.325 118.07 171.325 203.57 ; 
            RECT 186.325 118.07 188.325 203.57 ; 
            RECT 203.725 133.57 205.725 219.07 ; 
            RECT 14.325 216.07 205.725 219.07 ; 
            RECT 31.725 118.07 188.325 121.07 ; 
            RECT 7.61 124.955 7.94 126.235 ; 
            RECT 7.61 210.905 7.94 212.185 ; 
            RECT 25.01 124.955 25.34 126.235 ; 
            RECT 25.01 210.905 25.34 212.185 ; 
            RECT 42.01 124.955 42.34 126.235 ; 
            RECT 42.01 210.905 42.34 212.185 ; 
            RECT 59.41 124.955 59.74 126.235 ; 
            RECT 59.41 210.905 59.74 212.185 ; 
            RECT 76.41 124.955 76.74 126.235 ; 
            RECT 76.41 210.905 76.74 212.185 ; 
            RECT 93.81 124.955 94.14 126.235 ; 
            RECT 93.81 210.905 94.14 212.185 ; 
            RECT 110.81 124.955 111.14 126.235 ; 
            RECT 110.81 210.905 111.14 212.185 ; 
            RECT 128.21 124.955 128.54 126.235 ; 
            RECT 128.21 210.905 128.54 212.185 ; 
            RECT 145.21 124.955 145.54 126.235 ; 
            RECT 145.21 210.905 145.54 212.185 ; 
            RECT 162.61 124.955 162.94 126.235 ; 
            RECT 162.61 210.905 162.94 212.185 ; 
            RECT 179.61 124.955 179.94 126.235 ; 
            RECT 179.61 210.905 179.94 212.185 ; 
            RECT 197.01 124.955 197.34 126.235 ; 
            RECT 197.01 210.905 197.34 212.185 ; 
            RECT 5.71 126.855 6.99 127.185 ; 
            RECT 5.71 143.855 6.99 144.185 ; 
            RECT 5.71 160.855 6.99 161.185 ; 
            RECT 5.71 177.855 6.99 178.185 ; 
            RECT 5.71 194.855 6.99 195.185 ; 
            RECT 5.71 122.555 6.99 122.885 ; 
            RECT 5.71 211.855 6.99 212.185 ; 
            RECT 213.06 126.855 214.34 127.185 ; 
            RECT 213.06 143.855 214.34 144.185 ; 
            RECT 213.06 160.855 214.34 161.185 ; 
            RECT 213.06 177.855 214.34 178.185 ; 
            RECT 213.06 194.855 214.34 195.185 ; 
            RECT 213.06 122.555 214.34 122.885 ; 
            RECT 213.06 211.855 214.34 212.185 ; 
            RECT 218.05 0 220.05 115 ; 
            RECT 3 0 220.05 2 ; 
            RECT 3 37 220.05 39 ; 
            RECT 0 0 2 112.035 ; 
            RECT 0 6 81.05 8 ; 
            RECT 0 100 96.12 102 ; 
            RECT 218.25 113.2 219.85 114.8 ; 
    END 
END rosc_floorplan 
END LIBRARY 

