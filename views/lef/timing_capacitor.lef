# timing_capacitor, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO timing_capacitor
    CLASS BLOCK  ;
    FOREIGN timing_capacitor  ;
    ORIGIN 0 0 ;
    SIZE 212.78 BY 101 ;
    PIN TOPA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 11.29 98 201.49 101 ; 
        END 
    END TOPA 
    PIN BOTA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 98 212.78 101 ; 
        END 
    END BOTA 
    PIN TOPB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 28.49 0 184.29 3 ; 
        END 
    END TOPB 
    PIN BOTB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 21.5 0 191.28 3 ; 
        END 
    END BOTB 
    OBS 
        LAYER met3 ;
            RECT 0 4.21 20.28 101 ; 
            RECT 21.5 0 54.48 96.79 ; 
            RECT 55.7 4.21 88.68 101 ; 
            RECT 89.9 0 122.88 96.79 ; 
            RECT 124.1 4.21 157.08 101 ; 
            RECT 158.3 0 191.28 96.79 ; 
            RECT 192.5 4.21 212.78 101 ; 
            RECT 0 98 212.78 101 ; 
            RECT 21.5 0 191.28 3 ; 
        LAYER met4 ;
            RECT 11.29 15.5 13.29 101 ; 
            RECT 28.49 0 30.49 85.5 ; 
            RECT 45.49 0 47.49 85.5 ; 
            RECT 62.69 15.5 64.69 101 ; 
            RECT 79.69 15.5 81.69 101 ; 
            RECT 96.89 0 98.89 85.5 ; 
            RECT 113.89 0 115.89 85.5 ; 
            RECT 131.09 15.5 133.09 101 ; 
            RECT 148.09 15.5 150.09 101 ; 
            RECT 165.29 0 167.29 85.5 ; 
            RECT 182.29 0 184.29 85.5 ; 
            RECT 199.49 15.5 201.49 101 ; 
            RECT 11.29 98 201.49 101 ; 
            RECT 28.49 0 184.29 3 ; 
            RECT 4.575 6.885 4.905 8.165 ; 
            RECT 4.575 92.835 4.905 94.115 ; 
            RECT 21.775 6.885 22.105 8.165 ; 
            RECT 21.775 92.835 22.105 94.115 ; 
            RECT 38.775 6.885 39.105 8.165 ; 
            RECT 38.775 92.835 39.105 94.115 ; 
            RECT 55.975 6.885 56.305 8.165 ; 
            RECT 55.975 92.835 56.305 94.115 ; 
            RECT 72.975 6.885 73.305 8.165 ; 
            RECT 72.975 92.835 73.305 94.115 ; 
            RECT 90.175 6.885 90.505 8.165 ; 
            RECT 90.175 92.835 90.505 94.115 ; 
            RECT 107.175 6.885 107.505 8.165 ; 
            RECT 107.175 92.835 107.505 94.115 ; 
            RECT 124.375 6.885 124.705 8.165 ; 
            RECT 124.375 92.835 124.705 94.115 ; 
            RECT 141.375 6.885 141.705 8.165 ; 
            RECT 141.375 92.835 141.705 94.115 ; 
            RECT 158.575 6.885 158.905 8.165 ; 
            RECT 158.575 92.835 158.905 94.115 ; 
            RECT 175.575 6.885 175.905 8.165 ; 
            RECT 175.575 92.835 175.905 94.115 ; 
            RECT 192.775 6.885 193.105 8.165 ; 
            RECT 192.775 92.835 193.105 94.115 ; 
            RECT 2.675 8.785 3.955 9.115 ; 
            RECT 2.675 25.785 3.955 26.115 ; 
            RECT 2.675 42.785 3.955 43.115 ; 
            RECT 2.675 59.785 3.955 60.115 ; 
            RECT 2.675 76.785 3.955 77.115 ; 
            RECT 2.675 4.485 3.955 4.815 ; 
            RECT 2.675 93.785 3.955 94.115 ; 
            RECT 208.825 8.785 210.105 9.115 ; 
            RECT 208.825 25.785 210.105 26.115 ; 
            RECT 208.825 42.785 210.105 43.115 ; 
            RECT 208.825 59.785 210.105 60.115 ; 
            RECT 208.825 76.785 210.105 77.115 ; 
            RECT 208.825 4.485 210.105 4.815 ; 
            RECT 208.825 93.785 210.105 94.115 ; 
    END 
END timing_capacitor 
END LIBRARY 

