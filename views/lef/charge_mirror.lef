# charge_mirror, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO charge_mirror
    CLASS BLOCK  ;
    FOREIGN charge_mirror  ;
    ORIGIN 0 0 ;
    SIZE 100.34 BY 39.365 ;
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 90.42 38.365 90.68 39.365 ; 
        END 
    END VDDA 
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 90.88 38.365 91.14 39.365 ; 
        END 
    END REF 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 91.34 38.365 91.6 39.365 ; 
        END 
    END VCAS 
    PIN EN32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 91.8 38.365 92.06 39.365 ; 
        END 
    END EN32 
    PIN EN16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 92.26 38.365 92.52 39.365 ; 
        END 
    END EN16 
    PIN EN8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 92.72 38.365 92.98 39.365 ; 
        END 
    END EN8 
    PIN EN4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 93.18 38.365 93.44 39.365 ; 
        END 
    END EN4 
    PIN EN2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 93.64 38.365 93.9 39.365 ; 
        END 
    END EN2 
    PIN EN1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 94.1 38.365 94.36 39.365 ; 
        END 
    END EN1 
    PIN OUT32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 94.56 38.365 94.82 39.365 ; 
        END 
    END OUT32 
    PIN OUT16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 95.02 38.365 95.28 39.365 ; 
        END 
    END OUT16 
    PIN OUT8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 95.48 38.365 95.74 39.365 ; 
        END 
    END OUT8 
    PIN OUT4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 95.94 38.365 96.2 39.365 ; 
        END 
    END OUT4 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 96.4 38.365 96.66 39.365 ; 
        END 
    END OUT2 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 96.86 38.365 97.12 39.365 ; 
        END 
    END OUT1 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.205 1.32 3.235 ; 
            RECT 4.44 1.205 4.61 3.235 ; 
            RECT 7.73 1.205 7.9 3.235 ; 
            RECT 11.02 1.205 11.19 3.235 ; 
            RECT 14.31 1.205 14.48 3.235 ; 
            RECT 17.6 1.205 17.77 3.235 ; 
            RECT 20.89 1.205 21.06 3.235 ; 
            RECT 24.18 1.205 24.35 3.235 ; 
            RECT 27.47 1.205 27.64 3.235 ; 
            RECT 30.76 1.205 30.93 3.235 ; 
            RECT 34.05 1.205 34.22 3.235 ; 
            RECT 37.34 1.205 37.51 3.235 ; 
            RECT 40.63 1.205 40.8 3.235 ; 
            RECT 43.92 1.205 44.09 3.235 ; 
            RECT 47.21 1.205 47.38 3.235 ; 
            RECT 50.5 1.205 50.67 3.235 ; 
            RECT 53.79 1.205 53.96 3.235 ; 
            RECT 57.08 1.205 57.25 3.235 ; 
            RECT 60.37 1.205 60.54 3.235 ; 
            RECT 63.66 1.205 63.83 3.235 ; 
            RECT 66.95 1.205 67.12 3.235 ; 
            RECT 70.24 1.205 70.41 3.235 ; 
            RECT 73.53 1.205 73.7 3.235 ; 
            RECT 76.82 1.205 76.99 3.235 ; 
            RECT 80.11 1.205 80.28 3.235 ; 
            RECT 83.4 1.205 83.57 3.235 ; 
            RECT 86.69 1.205 86.86 3.235 ; 
            RECT 2.715 3.375 3.045 3.705 ; 
            RECT 42.195 3.375 42.525 3.705 ; 
            RECT 84.965 3.375 85.295 3.705 ; 
            RECT 1.15 10.895 1.32 12.925 ; 
            RECT 4.44 10.895 4.61 12.925 ; 
            RECT 7.73 10.895 7.9 12.925 ; 
            RECT 11.02 10.895 11.19 12.925 ; 
            RECT 14.31 10.895 14.48 12.925 ; 
            RECT 17.6 10.895 17.77 12.925 ; 
            RECT 20.89 10.895 21.06 12.925 ; 
            RECT 24.18 10.895 24.35 12.925 ; 
            RECT 27.47 10.895 27.64 12.925 ; 
            RECT 30.76 10.895 30.93 12.925 ; 
            RECT 34.05 10.895 34.22 12.925 ; 
            RECT 37.34 10.895 37.51 12.925 ; 
            RECT 40.63 10.895 40.8 12.925 ; 
            RECT 43.92 10.895 44.09 12.925 ; 
            RECT 47.21 10.895 47.38 12.925 ; 
            RECT 50.5 10.895 50.67 12.925 ; 
            RECT 53.79 10.895 53.96 12.925 ; 
            RECT 57.08 10.895 57.25 12.925 ; 
            RECT 60.37 10.895 60.54 12.925 ; 
            RECT 63.66 10.895 63.83 12.925 ; 
            RECT 66.95 10.895 67.12 12.925 ; 
            RECT 70.24 10.895 70.41 12.925 ; 
            RECT 73.53 10.895 73.7 12.925 ; 
            RECT 76.82 10.895 76.99 12.925 ; 
            RECT 80.11 10.895 80.28 12.925 ; 
            RECT 83.4 10.895 83.57 12.925 ; 
            RECT 86.69 10.895 86.86 12.925 ; 
            RECT 2.715 10.425 3.045 10.755 ; 
            RECT 42.195 10.425 42.525 10.755 ; 
            RECT 84.965 10.425 85.295 10.755 ; 
            RECT 1.15 13.625 1.32 15.655 ; 
            RECT 4.44 13.625 4.61 15.655 ; 
            RECT 7.73 13.625 7.9 15.655 ; 
            RECT 11.02 13.625 11.19 15.655 ; 
            RECT 14.31 13.625 14.48 15.655 ; 
            RECT 17.6 13.625 17.77 15.655 ; 
            RECT 20.89 13.625 21.06 15.655 ; 
            RECT 24.18 13.625 24.35 15.655 ; 
            RECT 27.47 13.625 27.64 15.655 ; 
            RECT 30.76 13.625 30.93 15.655 ; 
            RECT 34.05 13.625 34.22 15.655 ; 
            RECT 37.34 13.625 37.51 15.655 ; 
            RECT 40.63 13.625 40.8 15.655 ; 
            RECT 43.92 13.625 44.09 15.655 ; 
            RECT 47.21 13.625 47.38 15.655 ; 
            RECT 50.5 13.625 50.67 15.655 ; 
            RECT 53.79 13.625 53.96 15.655 ; 
            RECT 57.08 13.625 57.25 15.655 ; 
            RECT 60.37 13.625 60.54 15.655 ; 
            RECT 63.66 13.625 63.83 15.655 ; 
            RECT 66.95 13.625 67.12 15.655 ; 
            RECT 70.24 13.625 70.41 15.655 ; 
            RECT 73.53 13.625 73.7 15.655 ; 
            RECT 76.82 13.625 76.99 15.655 ; 
            RECT 80.11 13.625 80.28 15.655 ; 
            RECT 83.4 13.625 83.57 15.655 ; 
            RECT 86.69 13.625 86.86 15.655 ; 
            RECT 2.715 15.795 3.045 16.125 ; 
            RECT 25.745 15.795 26.075 16.125 ; 
            RECT 48.775 15.795 49.105 16.125 ; 
            RECT 65.225 15.795 65.555 16.125 ; 
            RECT 84.965 15.795 85.295 16.125 ; 
            RECT 1.15 23.315 1.32 25.345 ; 
            RECT 4.44 23.315 4.61 25.345 ; 
            RECT 7.73 23.315 7.9 25.345 ; 
            RECT 11.02 23.315 11.19 25.345 ; 
            RECT 14.31 23.315 14.48 25.345 ; 
            RECT 17.6 23.315 17.77 25.345 ; 
            RECT 20.89 23.315 21.06 25.345 ; 
            RECT 24.18 23.315 24.35 25.345 ; 
            RECT 27.47 23.315 27.64 25.345 ; 
            RECT 30.76 23.315 30.93 25.345 ; 
            RECT 34.05 23.315 34.22 25.345 ; 
            RECT 37.34 23.315 37.51 25.345 ; 
            RECT 40.63 23.315 40.8 25.345 ; 
            RECT 43.92 23.315 44.09 25.345 ; 
            RECT 47.21 23.315 47.38 25.345 ; 
            RECT 50.5 23.315 50.67 25.345 ; 
            RECT 53.79 23.315 53.96 25.345 ; 
            RECT 57.08 23.315 57.25 25.345 ; 
            RECT 60.37 23.315 60.54 25.345 ; 
            RECT 63.66 23.315 63.83 25.345 ; 
            RECT 66.95 23.315 67.12 25.345 ; 
            RECT 70.24 23.315 70.41 25.345 ; 
            RECT 73.53 23.315 73.7 25.345 ; 
            RECT 76.82 23.315 76.99 25.345 ; 
            RECT 80.11 23.315 80.28 25.345 ; 
            RECT 83.4 23.315 83.57 25.345 ; 
            RECT 86.69 23.315 86.86 25.345 ; 
            RECT 2.715 22.845 3.045 23.175 ; 
            RECT 42.195 22.845 42.525 23.175 ; 
            RECT 84.965 22.845 85.295 23.175 ; 
            RECT 1.15 26.145 1.32 26.475 ; 
            RECT 2.44 26.145 2.61 26.475 ; 
            RECT 3.73 26.145 3.9 26.475 ; 
            RECT 5.02 26.145 5.19 26.475 ; 
            RECT 6.31 26.145 6.48 26.475 ; 
            RECT 7.6 26.145 7.77 26.475 ; 
            RECT 8.89 26.145 9.06 26.475 ; 
            RECT 10.18 26.145 10.35 26.475 ; 
            RECT 11.47 26.145 11.64 26.475 ; 
            RECT 5.585 26.715 5.915 27.045 ; 
            RECT 12.36 26.145 12.53 26.475 ; 
            RECT 13.65 26.145 13.82 26.475 ; 
            RECT 14.94 26.145 15.11 26.475 ; 
            RECT 16.23 26.145 16.4 26.475 ; 
            RECT 17.52 26.145 17.69 26.475 ; 
            RECT 14.215 26.715 14.545 27.045 ; 
            RECT 18.41 26.145 18.58 26.475 ; 
            RECT 19.7 26.145 19.87 26.475 ; 
            RECT 20.99 26.145 21.16 26.475 ; 
            RECT 18.975 26.715 19.305 27.045 ; 
            RECT 21.88 26.145 22.05 26.475 ; 
            RECT 23.17 26.145 23.34 26.475 ; 
            RECT 22.445 26.715 22.775 27.045 ; 
            RECT 24.06 26.145 24.23 26.475 ; 
            RECT 25.35 26.145 25.52 26.475 ; 
            RECT 24.625 26.715 24.955 27.045 ; 
            RECT 26.24 26.145 26.41 26.475 ; 
            RECT 27.53 26.145 27.7 26.475 ; 
            RECT 26.805 26.715 27.135 27.045 ; 
            RECT 28.42 26.145 28.59 26.475 ; 
            RECT 29.71 26.145 29.88 26.475 ; 
            RECT 31 26.145 31.17 26.475 ; 
            RECT 32.29 26.145 32.46 26.475 ; 
            RECT 33.58 26.145 33.75 26.475 ; 
            RECT 34.87 26.145 35.04 26.475 ; 
            RECT 36.16 26.145 36.33 26.475 ; 
            RECT 37.45 26.145 37.62 26.475 ; 
            RECT 38.74 26.145 38.91 26.475 ; 
            RECT 32.855 26.715 33.185 27.045 ; 
            RECT 0.18 0.18 87.83 0.59 ; 
            RECT 0.18 27.565 87.83 27.975 ; 
            RECT 0.18 0.59 0.59 27.565 ; 
            RECT 87.42 0.59 87.83 27.565 ; 
        LAYER met1 ;
            RECT 1.105 1.175 1.365 3.265 ; 
            RECT 4.395 1.175 4.655 3.265 ; 
            RECT 7.685 1.175 7.945 3.265 ; 
            RECT 10.975 1.175 11.235 3.265 ; 
            RECT 14.265 1.175 14.525 3.265 ; 
            RECT 17.555 1.175 17.815 3.265 ; 
            RECT 20.845 1.175 21.105 3.265 ; 
            RECT 24.135 1.175 24.395 3.265 ; 
            RECT 27.425 1.175 27.685 3.265 ; 
            RECT 30.715 1.175 30.975 3.265 ; 
            RECT 34.005 1.175 34.265 3.265 ; 
            RECT 37.295 1.175 37.555 3.265 ; 
            RECT 40.585 1.175 40.845 3.265 ; 
            RECT 43.875 1.175 44.135 3.265 ; 
            RECT 47.165 1.175 47.425 3.265 ; 
            RECT 50.455 1.175 50.715 3.265 ; 
            RECT 53.745 1.175 54.005 3.265 ; 
            RECT 57.035 1.175 57.295 3.265 ; 
            RECT 60.325 1.175 60.585 3.265 ; 
            RECT 63.615 1.175 63.875 3.265 ; 
            RECT 66.905 1.175 67.165 3.265 ; 
            RECT 70.195 1.175 70.455 3.265 ; 
            RECT 73.485 1.175 73.745 3.265 ; 
            RECT 76.775 1.175 77.035 3.265 ; 
            RECT 80.065 1.175 80.325 3.265 ; 
            RECT 83.355 1.175 83.615 3.265 ; 
            RECT 86.645 1.175 86.905 3.265 ; 
            RECT 2.75 3.395 3.01 3.685 ; 
            RECT 42.23 3.395 42.49 3.685 ; 
            RECT 85 3.395 85.26 3.685 ; 
            RECT 1.105 1.175 1.365 4.225 ; 
            RECT 4.395 1.175 4.655 4.225 ; 
            RECT 7.685 1.175 7.945 5.665 ; 
            RECT 10.975 1.175 11.235 4.225 ; 
            RECT 14.265 1.175 14.525 6.145 ; 
            RECT 17.555 1.175 17.815 4.225 ; 
            RECT 20.845 1.175 21.105 6.145 ; 
            RECT 24.135 1.175 24.395 4.225 ; 
            RECT 27.425 1.175 27.685 6.145 ; 
            RECT 30.715 1.175 30.975 4.225 ; 
            RECT 34.005 1.175 34.265 5.665 ; 
            RECT 37.295 1.175 37.555 4.225 ; 
            RECT 40.585 1.175 40.845 5.665 ; 
            RECT 43.875 1.175 44.135 4.225 ; 
            RECT 47.165 1.175 47.425 6.145 ; 
            RECT 50.455 1.175 50.715 4.225 ; 
            RECT 53.745 1.175 54.005 6.145 ; 
            RECT 57.035 1.175 57.295 4.225 ; 
            RECT 60.325 1.175 60.585 5.665 ; 
            RECT 63.615 1.175 63.875 4.225 ; 
            RECT 66.905 1.175 67.165 5.185 ; 
            RECT 70.195 1.175 70.455 4.225 ; 
            RECT 73.485 1.175 73.745 5.665 ; 
            RECT 76.775 1.175 77.035 4.225 ; 
            RECT 80.065 1.175 80.325 6.145 ; 
            RECT 83.355 1.175 83.615 4.225 ; 
            RECT 86.645 1.175 86.905 4.225 ; 
            RECT 2.75 3.395 3.01 4.225 ; 
            RECT 42.23 3.395 42.49 4.705 ; 
            RECT 85 3.395 85.26 4.225 ; 
            RECT 1.105 10.865 1.365 12.955 ; 
            RECT 4.395 10.865 4.655 12.955 ; 
            RECT 7.685 10.865 7.945 12.955 ; 
            RECT 10.975 10.865 11.235 12.955 ; 
            RECT 14.265 10.865 14.525 12.955 ; 
            RECT 17.555 10.865 17.815 12.955 ; 
            RECT 20.845 10.865 21.105 12.955 ; 
            RECT 24.135 10.865 24.395 12.955 ; 
            RECT 27.425 10.865 27.685 12.955 ; 
            RECT 30.715 10.865 30.975 12.955 ; 
            RECT 34.005 10.865 34.265 12.955 ; 
            RECT 37.295 10.865 37.555 12.955 ; 
            RECT 40.585 10.865 40.845 12.955 ; 
            RECT 43.875 10.865 44.135 12.955 ; 
            RECT 47.165 10.865 47.425 12.955 ; 
            RECT 50.455 10.865 50.715 12.955 ; 
            RECT 53.745 10.865 54.005 12.955 ; 
            RECT 57.035 10.865 57.295 12.955 ; 
            RECT 60.325 10.865 60.585 12.955 ; 
            RECT 63.615 10.865 63.875 12.955 ; 
            RECT 66.905 10.865 67.165 12.955 ; 
            RECT 70.195 10.865 70.455 12.955 ; 
            RECT 73.485 10.865 73.745 12.955 ; 
            RECT 76.775 10.865 77.035 12.955 ; 
            RECT 80.065 10.865 80.325 12.955 ; 
            RECT 83.355 10.865 83.615 12.955 ; 
            RECT 86.645 10.865 86.905 12.955 ; 
            RECT 2.75 10.445 3.01 10.735 ; 
            RECT 42.23 10.445 42.49 10.735 ; 
            RECT 85 10.445 85.26 10.735 ; 
            RECT 1.105 6.545 1.365 12.955 ; 
            RECT 4.395 6.545 4.655 12.955 ; 
            RECT 7.685 9.905 7.945 12.955 ; 
            RECT 10.975 6.545 11.235 12.955 ; 
            RECT 14.265 9.425 14.525 12.955 ; 
            RECT 17.555 6.545 17.815 12.955 ; 
            RECT 20.845 7.505 21.105 12.955 ; 
            RECT 24.135 6.545 24.395 12.955 ; 
            RECT 27.425 9.425 27.685 12.955 ; 
            RECT 30.715 6.545 30.975 12.955 ; 
            RECT 34.005 9.905 34.265 12.955 ; 
            RECT 37.295 6.545 37.555 12.955 ; 
            RECT 40.585 7.985 40.845 12.955 ; 
            RECT 43.875 6.545 44.135 12.955 ; 
            RECT 47.165 8.465 47.425 12.955 ; 
            RECT 50.455 6.545 50.715 12.955 ; 
            RECT 53.745 7.505 54.005 12.955 ; 
            RECT 57.035 6.545 57.295 12.955 ; 
            RECT 60.325 8.945 60.585 12.955 ; 
            RECT 63.615 6.545 63.875 12.955 ; 
            RECT 66.905 8.465 67.165 12.955 ; 
            RECT 70.195 6.545 70.455 12.955 ; 
            RECT 73.485 8.465 73.745 12.955 ; 
            RECT 76.775 6.545 77.035 12.955 ; 
            RECT 80.065 7.505 80.325 12.955 ; 
            RECT 83.355 6.545 83.615 12.955 ; 
            RECT 86.645 6.545 86.905 12.955 ; 
            RECT 2.75 6.545 3.01 10.735 ; 
            RECT 42.23 7.025 42.49 10.735 ; 
            RECT 85 6.545 85.26 10.735 ; 
            RECT 1.105 13.595 1.365 15.685 ; 
            RECT 4.395 13.595 4.655 15.685 ; 
            RECT 7.685 13.595 7.945 15.685 ; 
            RECT 10.975 13.595 11.235 15.685 ; 
            RECT 14.265 13.595 14.525 15.685 ; 
            RECT 17.555 13.595 17.815 15.685 ; 
            RECT 20.845 13.595 21.105 15.685 ; 
            RECT 24.135 13.595 24.395 15.685 ; 
            RECT 27.425 13.595 27.685 15.685 ; 
            RECT 30.715 13.595 30.975 15.685 ; 
            RECT 34.005 13.595 34.265 15.685 ; 
            RECT 37.295 13.595 37.555 15.685 ; 
            RECT 40.585 13.595 40.845 15.685 ; 
            RECT 43.875 13.595 44.135 15.685 ; 
            RECT 47.165 13.595 47.425 15.685 ; 
            RECT 50.455 13.595 50.715 15.685 ; 
            RECT 53.745 13.595 54.005 15.685 ; 
            RECT 57.035 13.595 57.295 15.685 ; 
            RECT 60.325 13.595 60.585 15.685 ; 
            RECT 63.615 13.595 63.875 15.685 ; 
            RECT 66.905 13.595 67.165 15.685 ; 
            RECT 70.195 13.595 70.455 15.685 ; 
            RECT 73.485 13.595 73.745 15.685 ; 
            RECT 76.775 13.595 77.035 15.685 ; 
            RECT 80.065 13.595 80.325 15.685 ; 
            RECT 83.355 13.595 83.615 15.685 ; 
            RECT 86.645 13.595 86.905 15.685 ; 
            RECT 2.75 15.815 3.01 16.105 ; 
            RECT 25.78 15.815 26.04 16.105 ; 
            RECT 48.81 15.815 49.07 16.105 ; 
            RECT 65.26 15.815 65.52 16.105 ; 
            RECT 85 15.815 85.26 16.105 ; 
            RECT 1.105 13.595 1.365 16.645 ; 
            RECT 4.395 13.595 4.655 16.645 ; 
            RECT 7.685 13.595 7.945 18.085 ; 
            RECT 10.975 13.595 11.235 16.645 ; 
            RECT 14.265 13.595 14.525 18.565 ; 
            RECT 17.555 13.595 17.815 16.645 ; 
            RECT 20.845 13.595 21.105 18.565 ; 
            RECT 24.135 13.595 24.395 16.645 ; 
            RECT 27.425 13.595 27.685 19.045 ; 
            RECT 30.715 13.595 30.975 16.645 ; 
            RECT 34.005 13.595 34.265 18.085 ; 
            RECT 37.295 13.595 37.555 16.645 ; 
            RECT 40.585 13.595 40.845 18.565 ; 
            RECT 43.875 13.595 44.135 16.645 ; 
            RECT 47.165 13.595 47.425 17.605 ; 
            RECT 50.455 13.595 50.715 16.645 ; 
            RECT 53.745 13.595 54.005 20.005 ; 
            RECT 57.035 13.595 57.295 16.645 ; 
            RECT 60.325 13.595 60.585 19.525 ; 
            RECT 63.615 13.595 63.875 16.645 ; 
            RECT 66.905 13.595 67.165 18.085 ; 
            RECT 70.195 13.595 70.455 16.645 ; 
            RECT 73.485 13.595 73.745 19.525 ; 
            RECT 76.775 13.595 77.035 16.645 ; 
            RECT 80.065 13.595 80.325 20.005 ; 
            RECT 83.355 13.595 83.615 16.645 ; 
            RECT 86.645 13.595 86.905 16.645 ; 
            RECT 2.75 15.815 3.01 16.645 ; 
            RECT 25.78 15.815 26.04 17.125 ; 
            RECT 48.81 15.815 49.07 16.645 ; 
            RECT 65.26 15.815 65.52 17.125 ; 
            RECT 85 15.815 85.26 16.645 ; 
            RECT 1.105 23.285 1.365 25.375 ; 
            RECT 4.395 23.285 4.655 25.375 ; 
            RECT 7.685 23.285 7.945 25.375 ; 
            RECT 10.975 23.285 11.235 25.375 ; 
            RECT 14.265 23.285 14.525 25.375 ; 
            RECT 17.555 23.285 17.815 25.375 ; 
            RECT 20.845 23.285 21.105 25.375 ; 
            RECT 24.135 23.285 24.395 25.375 ; 
            RECT 27.425 23.285 27.685 25.375 ; 
            RECT 30.715 23.285 30.975 25.375 ; 
            RECT 34.005 23.285 34.265 25.375 ; 
            RECT 37.295 23.285 37.555 25.375 ; 
            RECT 40.585 23.285 40.845 25.375 ; 
            RECT 43.875 23.285 44.135 25.375 ; 
            RECT 47.165 23.285 47.425 25.375 ; 
            RECT 50.455 23.285 50.715 25.375 ; 
            RECT 53.745 23.285 54.005 25.375 ; 
            RECT 57.035 23.285 57.295 25.375 ; 
            RECT 60.325 23.285 60.585 25.375 ; 
            RECT 63.615 23.285 63.875 25.375 ; 
            RECT 66.905 23.285 67.165 25.375 ; 
            RECT 70.195 23.285 70.455 25.375 ; 
            RECT 73.485 23.285 73.745 25.375 ; 
            RECT 76.775 23.285 77.035 25.375 ; 
            RECT 80.065 23.285 80.325 25.375 ; 
            RECT 83.355 23.285 83.615 25.375 ; 
            RECT 86.645 23.285 86.905 25.375 ; 
            RECT 2.75 22.865 3.01 23.155 ; 
            RECT 42.23 22.865 42.49 23.155 ; 
            RECT 85 22.865 85.26 23.155 ; 
            RECT 1.105 20.405 1.365 25.375 ; 
            RECT 4.395 20.405 4.655 25.375 ; 
            RECT 7.685 22.325 7.945 25.375 ; 
            RECT 10.975 20.405 11.235 25.375 ; 
            RECT 14.265 21.845 14.525 25.375 ; 
            RECT 17.555 20.405 17.815 25.375 ; 
            RECT 20.845 21.365 21.105 25.375 ; 
            RECT 24.135 20.405 24.395 25.375 ; 
            RECT 27.425 21.845 27.685 25.375 ; 
            RECT 30.715 20.405 30.975 25.375 ; 
            RECT 34.005 22.325 34.265 25.375 ; 
            RECT 37.295 20.405 37.555 25.375 ; 
            RECT 40.585 22.325 40.845 25.375 ; 
            RECT 43.875 20.405 44.135 25.375 ; 
            RECT 47.165 21.845 47.425 25.375 ; 
            RECT 50.455 20.405 50.715 25.375 ; 
            RECT 53.745 21.845 54.005 25.375 ; 
            RECT 57.035 20.405 57.295 25.375 ; 
            RECT 60.325 22.325 60.585 25.375 ; 
            RECT 63.615 20.405 63.875 25.375 ; 
            RECT 66.905 22.325 67.165 25.375 ; 
            RECT 70.195 20.405 70.455 25.375 ; 
            RECT 73.485 22.325 73.745 25.375 ; 
            RECT 76.775 20.405 77.035 25.375 ; 
            RECT 80.065 21.845 80.325 25.375 ; 
            RECT 83.355 20.405 83.615 25.375 ; 
            RECT 86.645 20.405 86.905 25.375 ; 
            RECT 2.75 20.405 3.01 23.155 ; 
            RECT 42.23 20.885 42.49 23.155 ; 
            RECT 85 20.405 85.26 23.155 ; 
            RECT 1.105 26.165 1.365 26.455 ; 
            RECT 2.395 26.165 2.655 26.455 ; 
            RECT 3.685 26.165 3.945 26.455 ; 
            RECT 4.975 26.165 5.235 26.455 ; 
            RECT 6.265 26.165 6.525 26.455 ; 
            RECT 7.555 26.165 7.815 26.455 ; 
            RECT 8.845 26.165 9.105 26.455 ; 
            RECT 10.135 26.165 10.395 26.455 ; 
            RECT 11.425 26.165 11.685 26.455 ; 
            RECT 5.62 26.735 5.88 27.025 ; 
            RECT 12.315 26.165 12.575 26.455 ; 
            RECT 13.605 26.165 13.865 26.455 ; 
            RECT 14.895 26.165 15.155 26.455 ; 
            RECT 16.185 26.165 16.445 26.455 ; 
            RECT 17.475 26.165 17.735 26.455 ; 
            RECT 14.25 26.735 14.51 27.025 ; 
            RECT 18.365 26.165 18.625 26.455 ; 
            RECT 19.655 26.165 19.915 26.455 ; 
            RECT 20.945 26.165 21.205 26.455 ; 
            RECT 19.01 26.735 19.27 27.025 ; 
            RECT 21.835 26.165 22.095 26.455 ; 
            RECT 23.125 26.165 23.385 26.455 ; 
            RECT 22.48 26.735 22.74 27.025 ; 
            RECT 24.015 26.165 24.275 26.455 ; 
            RECT 25.305 26.165 25.565 26.455 ; 
            RECT 24.66 26.735 24.92 27.025 ; 
            RECT 26.195 26.165 26.455 26.455 ; 
            RECT 27.485 26.165 27.745 26.455 ; 
            RECT 26.84 26.735 27.1 27.025 ; 
            RECT 28.375 26.165 28.635 26.455 ; 
            RECT 29.665 26.165 29.925 26.455 ; 
            RECT 30.955 26.165 31.215 26.455 ; 
            RECT 32.245 26.165 32.505 26.455 ; 
            RECT 33.535 26.165 33.795 26.455 ; 
            RECT 34.825 26.165 35.085 26.455 ; 
            RECT 36.115 26.165 36.375 26.455 ; 
            RECT 37.405 26.165 37.665 26.455 ; 
            RECT 38.695 26.165 38.955 26.455 ; 
            RECT 32.89 26.735 33.15 27.025 ; 
            RECT 1.105 26.165 1.365 29.485 ; 
            RECT 2.395 26.165 2.655 35.725 ; 
            RECT 3.685 26.165 3.945 29.485 ; 
            RECT 4.975 26.165 5.235 35.725 ; 
            RECT 6.265 26.165 6.525 29.485 ; 
            RECT 7.555 26.165 7.815 35.725 ; 
            RECT 8.845 26.165 9.105 29.485 ; 
            RECT 10.135 26.165 10.395 35.725 ; 
            RECT 11.425 26.165 11.685 29.485 ; 
            RECT 5.62 26.735 5.88 32.845 ; 
            RECT 12.315 26.165 12.575 28.525 ; 
            RECT 13.605 26.165 13.865 34.765 ; 
            RECT 14.895 26.165 15.155 28.525 ; 
            RECT 16.185 26.165 16.445 34.765 ; 
            RECT 17.475 26.165 17.735 28.525 ; 
            RECT 14.25 26.735 14.51 31.885 ; 
            RECT 18.365 26.165 18.625 30.445 ; 
            RECT 19.655 26.165 19.915 36.685 ; 
            RECT 20.945 26.165 21.205 30.445 ; 
            RECT 19.01 26.735 19.27 33.805 ; 
            RECT 21.835 26.165 22.095 29.965 ; 
            RECT 23.125 26.165 23.385 36.205 ; 
            RECT 22.48 26.735 22.74 33.325 ; 
            RECT 24.015 26.165 24.275 29.005 ; 
            RECT 25.305 26.165 25.565 35.245 ; 
            RECT 24.66 26.735 24.92 32.365 ; 
            RECT 26.195 26.165 26.455 28.045 ; 
            RECT 27.485 26.165 27.745 34.285 ; 
            RECT 26.84 26.735 27.1 31.405 ; 
            RECT 28.375 26.165 28.635 30.925 ; 
            RECT 29.665 26.165 29.925 27.565 ; 
            RECT 30.955 26.165 31.215 30.925 ; 
            RECT 32.245 26.165 32.505 27.565 ; 
            RECT 33.535 26.165 33.795 30.925 ; 
            RECT 34.825 26.165 35.085 27.565 ; 
            RECT 36.115 26.165 36.375 30.925 ; 
            RECT 37.405 26.165 37.665 27.565 ; 
            RECT 38.695 26.165 38.955 30.925 ; 
            RECT 32.89 26.735 33.15 37.165 ; 
            RECT 90.42 3.765 90.68 39.365 ; 
            RECT 90.88 4.245 91.14 39.365 ; 
            RECT 91.34 36.705 91.6 39.365 ; 
            RECT 91.8 32.385 92.06 39.365 ; 
            RECT 92.26 31.425 92.52 39.365 ; 
            RECT 92.72 33.345 92.98 39.365 ; 
            RECT 93.18 32.865 93.44 39.365 ; 
            RECT 93.64 31.905 93.9 39.365 ; 
            RECT 94.1 30.945 94.36 39.365 ; 
            RECT 94.56 35.265 94.82 39.365 ; 
            RECT 95.02 34.305 95.28 39.365 ; 
            RECT 95.48 36.225 95.74 39.365 ; 
            RECT 95.94 35.745 96.2 39.365 ; 
            RECT 96.4 34.785 96.66 39.365 ; 
            RECT 96.86 33.825 97.12 39.365 ; 
            RECT 97.32 4.725 97.58 28.665 ; 
            RECT 97.78 5.205 98.04 29.625 ; 
            RECT 98.24 5.685 98.5 31.065 ; 
            RECT 98.7 7.845 98.96 29.145 ; 
            RECT 99.16 8.805 99.42 30.105 ; 
            RECT 99.62 9.285 99.88 30.585 ; 
            RECT 100.08 17.145 100.34 28.185 ; 
            RECT 87.465 3.905 87.785 4.225 ; 
            RECT 87.465 6.545 87.785 6.865 ; 
            RECT 87.465 16.325 87.785 16.645 ; 
            RECT 87.465 20.405 87.785 20.725 ; 
        LAYER met2 ;
            RECT 1.09 3.905 90.68 4.225 ; 
            RECT 1.09 4.385 91.14 4.705 ; 
            RECT 1.09 4.865 97.58 5.185 ; 
            RECT 1.09 5.345 98.04 5.665 ; 
            RECT 1.09 5.825 98.5 6.145 ; 
            RECT 1.09 6.545 90.68 6.865 ; 
            RECT 1.09 7.025 91.14 7.345 ; 
            RECT 1.09 7.505 97.58 7.825 ; 
            RECT 1.09 7.985 98.96 8.305 ; 
            RECT 1.09 8.465 98.04 8.785 ; 
            RECT 1.09 8.945 99.42 9.265 ; 
            RECT 1.09 9.425 99.88 9.745 ; 
            RECT 1.09 9.905 98.5 10.225 ; 
            RECT 1.09 16.325 90.68 16.645 ; 
            RECT 1.09 16.805 91.14 17.125 ; 
            RECT 1.09 17.285 100.34 17.605 ; 
            RECT 1.09 17.765 97.58 18.085 ; 
            RECT 1.09 18.245 98.04 18.565 ; 
            RECT 1.09 18.725 99.42 19.045 ; 
            RECT 1.09 19.205 99.88 19.525 ; 
            RECT 1.09 19.685 98.5 20.005 ; 
            RECT 1.09 20.405 90.68 20.725 ; 
            RECT 1.09 20.885 91.14 21.205 ; 
            RECT 1.09 21.365 97.58 21.685 ; 
            RECT 1.09 21.845 98.04 22.165 ; 
            RECT 1.09 22.325 98.5 22.645 ; 
            RECT 1.09 27.245 91.14 27.565 ; 
            RECT 1.09 27.725 100.34 28.045 ; 
            RECT 1.09 28.205 97.58 28.525 ; 
            RECT 1.09 28.685 98.96 29.005 ; 
            RECT 1.09 29.165 98.04 29.485 ; 
            RECT 1.09 29.645 99.42 29.965 ; 
            RECT 1.09 30.125 99.88 30.445 ; 
            RECT 1.09 30.605 98.5 30.925 ; 
            RECT 1.09 31.085 94.36 31.405 ; 
            RECT 1.09 31.565 92.52 31.885 ; 
            RECT 1.09 32.045 93.9 32.365 ; 
            RECT 1.09 32.525 92.06 32.845 ; 
            RECT 1.09 33.005 93.44 33.325 ; 
            RECT 1.09 33.485 92.98 33.805 ; 
            RECT 1.09 33.965 97.12 34.285 ; 
            RECT 1.09 34.445 95.28 34.765 ; 
            RECT 1.09 34.925 96.66 35.245 ; 
            RECT 1.09 35.405 94.82 35.725 ; 
            RECT 1.09 35.885 96.2 36.205 ; 
            RECT 1.09 36.365 95.74 36.685 ; 
            RECT 1.09 36.845 91.6 37.165 ; 
    END 
END charge_mirror 
END LIBRARY 

