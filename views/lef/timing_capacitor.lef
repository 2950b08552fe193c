# timing_capacitor, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO timing_capacitor
    CLASS BLOCK  ;
    FOREIGN timing_capacitor  ;
    ORIGIN 0 0 ;
    SIZE 213.98 BY 101 ;
    PIN TOPA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 11.29 98 202.69 101 ; 
        END 
    END TOPA 
    PIN BOTA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 98 213.98 101 ; 
        END 
    END BOTA 
    PIN TOPB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 28.69 0 185.29 3 ; 
        END 
    END TOPB 
    PIN BOTB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 21.7 0 192.28 3 ; 
        END 
    END BOTB 
    OBS 
        LAYER met3 ;
            RECT 0 4.21 20.28 101 ; 
            RECT 0 50.5 20.48 96.79 ; 
            RECT 21.7 0 54.68 96.79 ; 
            RECT 21.5 4.21 54.88 50.5 ; 
            RECT 56.1 4.21 89.08 101 ; 
            RECT 55.9 50.5 89.28 96.79 ; 
            RECT 90.5 0 123.48 96.79 ; 
            RECT 90.3 4.21 123.68 50.5 ; 
            RECT 124.9 4.21 157.88 101 ; 
            RECT 124.7 50.5 158.08 96.79 ; 
            RECT 159.3 0 192.28 96.79 ; 
            RECT 159.1 4.21 192.48 50.5 ; 
            RECT 193.7 4.21 213.98 101 ; 
            RECT 193.5 50.5 213.98 96.79 ; 
            RECT 0 98 213.98 101 ; 
            RECT 21.7 0 192.28 3 ; 
        LAYER met4 ;
            RECT 11.29 15.5 13.29 101 ; 
            RECT 28.69 0 30.69 85.5 ; 
            RECT 45.69 0 47.69 85.5 ; 
            RECT 63.09 15.5 65.09 101 ; 
            RECT 80.09 15.5 82.09 101 ; 
            RECT 97.49 0 99.49 85.5 ; 
            RECT 114.49 0 116.49 85.5 ; 
            RECT 131.89 15.5 133.89 101 ; 
            RECT 148.89 15.5 150.89 101 ; 
            RECT 166.29 0 168.29 85.5 ; 
            RECT 183.29 0 185.29 85.5 ; 
            RECT 200.69 15.5 202.69 101 ; 
            RECT 11.29 98 202.69 101 ; 
            RECT 28.69 0 185.29 3 ; 
            RECT 4.575 6.885 4.905 8.165 ; 
            RECT 4.575 92.835 4.905 94.115 ; 
            RECT 21.975 6.885 22.305 8.165 ; 
            RECT 21.975 92.835 22.305 94.115 ; 
            RECT 38.975 6.885 39.305 8.165 ; 
            RECT 38.975 92.835 39.305 94.115 ; 
            RECT 56.375 6.885 56.705 8.165 ; 
            RECT 56.375 92.835 56.705 94.115 ; 
            RECT 73.375 6.885 73.705 8.165 ; 
            RECT 73.375 92.835 73.705 94.115 ; 
            RECT 90.775 6.885 91.105 8.165 ; 
            RECT 90.775 92.835 91.105 94.115 ; 
            RECT 107.775 6.885 108.105 8.165 ; 
            RECT 107.775 92.835 108.105 94.115 ; 
            RECT 125.175 6.885 125.505 8.165 ; 
            RECT 125.175 92.835 125.505 94.115 ; 
            RECT 142.175 6.885 142.505 8.165 ; 
            RECT 142.175 92.835 142.505 94.115 ; 
            RECT 159.575 6.885 159.905 8.165 ; 
            RECT 159.575 92.835 159.905 94.115 ; 
            RECT 176.575 6.885 176.905 8.165 ; 
            RECT 176.575 92.835 176.905 94.115 ; 
            RECT 193.975 6.885 194.305 8.165 ; 
            RECT 193.975 92.835 194.305 94.115 ; 
            RECT 2.675 8.785 3.955 9.115 ; 
            RECT 2.675 25.785 3.955 26.115 ; 
            RECT 2.675 42.785 3.955 43.115 ; 
            RECT 2.675 59.785 3.955 60.115 ; 
            RECT 2.675 76.785 3.955 77.115 ; 
            RECT 2.675 4.485 3.955 4.815 ; 
            RECT 2.675 93.785 3.955 94.115 ; 
            RECT 210.025 8.785 211.305 9.115 ; 
            RECT 210.025 25.785 211.305 26.115 ; 
            RECT 210.025 42.785 211.305 43.115 ; 
            RECT 210.025 59.785 211.305 60.115 ; 
            RECT 210.025 76.785 211.305 77.115 ; 
            RECT 210.025 4.485 211.305 4.815 ; 
            RECT 210.025 93.785 211.305 94.115 ; 
    END 
END timing_capacitor 
END LIBRARY 

