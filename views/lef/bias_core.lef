# bias_core, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views
VERSION 5.8 ; 
MACRO bias_core
    CLASS BLOCK  ;
    FOREIGN bias_core  ;
    ORIGIN 0 0 ;
    SIZE 94.97 BY 51.74 ;
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 65.615 49.02 94.97 49.34 ; 
        END 
    END NBIAS 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 2.955 49.5 75.53 49.82 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 92.81 49.98 93.13 50.3 ; 
        END 
    END VDD 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 64.695 50.46 94.05 50.78 ; 
        END 
    END EN 
    PIN STARTUP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 76.59 50.94 76.91 51.26 ; 
        END 
    END STARTUP 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 64.235 51.42 93.59 51.74 ; 
        END 
    END PBIAS 
    OBS 
        LAYER li1 ;
            RECT 4.175 9.415 6.335 9.765 ; 
            RECT 68.345 9.415 70.505 9.765 ; 
            RECT 4.175 8.855 6.335 9.205 ; 
            RECT 68.345 8.855 70.505 9.205 ; 
            RECT 4.175 8.295 6.335 8.645 ; 
            RECT 68.345 8.295 70.505 8.645 ; 
            RECT 4.175 7.735 6.335 8.085 ; 
            RECT 68.345 7.735 70.505 8.085 ; 
            RECT 4.175 7.175 6.335 7.525 ; 
            RECT 68.345 7.175 70.505 7.525 ; 
            RECT 4.175 6.615 6.335 6.965 ; 
            RECT 68.345 6.615 70.505 6.965 ; 
            RECT 4.175 6.055 6.335 6.405 ; 
            RECT 68.345 6.055 70.505 6.405 ; 
            RECT 4.175 5.495 6.335 5.845 ; 
            RECT 68.345 5.495 70.505 5.845 ; 
            RECT 4.175 4.935 6.335 5.285 ; 
            RECT 68.345 4.935 70.505 5.285 ; 
            RECT 4.175 4.375 6.335 4.725 ; 
            RECT 68.345 4.375 70.505 4.725 ; 
            RECT 4.175 3.815 6.335 4.165 ; 
            RECT 68.345 3.815 70.505 4.165 ; 
            RECT 4.175 3.255 6.335 3.605 ; 
            RECT 68.345 3.255 70.505 3.605 ; 
            RECT 4.175 2.695 6.335 3.045 ; 
            RECT 68.345 2.695 70.505 3.045 ; 
            RECT 4.175 2.135 6.335 2.485 ; 
            RECT 68.345 2.135 70.505 2.485 ; 
            RECT 4.175 1.575 6.335 1.925 ; 
            RECT 68.345 1.575 70.505 1.925 ; 
            RECT 4.175 1.015 6.335 1.365 ; 
            RECT 68.345 1.015 70.505 1.365 ; 
            RECT 3.285 0.125 3.695 10.655 ; 
            RECT 70.985 0.125 71.395 10.655 ; 
            RECT 3.695 10.245 70.985 10.655 ; 
            RECT 3.695 0.125 70.985 0.535 ; 
            RECT 5.07 16.19 8.47 19.59 ; 
            RECT 4.365 15.485 9.175 15.845 ; 
            RECT 4.365 19.935 9.175 20.295 ; 
            RECT 4.365 15.845 4.725 19.935 ; 
            RECT 8.815 15.845 9.175 19.935 ; 
            RECT 5.07 22.89 8.47 26.29 ; 
            RECT 4.365 22.185 9.175 22.545 ; 
            RECT 4.365 26.635 9.175 26.995 ; 
            RECT 4.365 22.545 4.725 26.635 ; 
            RECT 8.815 22.545 9.175 26.635 ; 
            RECT 5.07 29.59 8.47 32.99 ; 
            RECT 4.365 28.885 9.175 29.245 ; 
            RECT 4.365 33.335 9.175 33.695 ; 
            RECT 4.365 29.245 4.725 33.335 ; 
            RECT 8.815 29.245 9.175 33.335 ; 
            RECT 11.77 16.19 15.17 19.59 ; 
            RECT 11.065 15.485 15.875 15.845 ; 
            RECT 11.065 19.935 15.875 20.295 ; 
            RECT 11.065 15.845 11.425 19.935 ; 
            RECT 15.515 15.845 15.875 19.935 ; 
            RECT 11.77 22.89 15.17 26.29 ; 
            RECT 11.065 22.185 15.875 22.545 ; 
            RECT 11.065 26.635 15.875 26.995 ; 
            RECT 11.065 22.545 11.425 26.635 ; 
            RECT 15.515 22.545 15.875 26.635 ; 
            RECT 11.77 29.59 15.17 32.99 ; 
            RECT 11.065 28.885 15.875 29.245 ; 
            RECT 11.065 33.335 15.875 33.695 ; 
            RECT 11.065 29.245 11.425 33.335 ; 
            RECT 15.515 29.245 15.875 33.335 ; 
            RECT 18.47 16.19 21.87 19.59 ; 
            RECT 17.765 15.485 22.575 15.845 ; 
            RECT 17.765 19.935 22.575 20.295 ; 
            RECT 17.765 15.845 18.125 19.935 ; 
            RECT 22.215 15.845 22.575 19.935 ; 
            RECT 18.47 22.89 21.87 26.29 ; 
            RECT 17.765 22.185 22.575 22.545 ; 
            RECT 17.765 26.635 22.575 26.995 ; 
            RECT 17.765 22.545 18.125 26.635 ; 
            RECT 22.215 22.545 22.575 26.635 ; 
            RECT 18.47 29.59 21.87 32.99 ; 
            RECT 17.765 28.885 22.575 29.245 ; 
            RECT 17.765 33.335 22.575 33.695 ; 
            RECT 17.765 29.245 18.125 33.335 ; 
            RECT 22.215 29.245 22.575 33.335 ; 
            RECT 2.785 13.905 24.155 15.175 ; 
            RECT 2.785 20.605 24.155 21.875 ; 
            RECT 2.785 27.305 24.155 28.575 ; 
            RECT 2.785 34.005 24.155 35.275 ; 
            RECT 2.785 15.175 4.055 20.605 ; 
            RECT 2.785 21.875 4.055 27.305 ; 
            RECT 2.785 28.575 4.055 34.005 ; 
            RECT 9.485 15.175 10.755 20.605 ; 
            RECT 9.485 21.875 10.755 27.305 ; 
            RECT 9.485 28.575 10.755 34.005 ; 
            RECT 16.185 15.175 17.455 20.605 ; 
            RECT 16.185 21.875 17.455 27.305 ; 
            RECT 16.185 28.575 17.455 34.005 ; 
            RECT 22.885 15.175 24.155 20.605 ; 
            RECT 22.885 21.875 24.155 27.305 ; 
            RECT 22.885 28.575 24.155 34.005 ; 
            RECT 29.375 15.08 29.545 18.81 ; 
            RECT 33.665 15.08 33.835 18.81 ; 
            RECT 31.44 19.1 31.77 19.43 ; 
            RECT 34.555 15.08 34.725 18.81 ; 
            RECT 38.845 15.08 39.015 18.81 ; 
            RECT 36.62 19.1 36.95 19.43 ; 
            RECT 39.735 15.08 39.905 18.81 ; 
            RECT 44.025 15.08 44.195 18.81 ; 
            RECT 48.315 15.08 48.485 18.81 ; 
            RECT 41.8 19.1 42.13 19.43 ; 
            RECT 49.205 15.08 49.375 18.81 ; 
            RECT 53.495 15.08 53.665 18.81 ; 
            RECT 51.27 19.1 51.6 19.43 ; 
            RECT 54.385 15.08 54.555 18.81 ; 
            RECT 58.675 15.08 58.845 18.81 ; 
            RECT 56.45 19.1 56.78 19.43 ; 
            RECT 29.375 23.74 29.545 25.77 ; 
            RECT 37.665 23.74 37.835 25.77 ; 
            RECT 45.955 23.74 46.125 25.77 ; 
            RECT 54.245 23.74 54.415 25.77 ; 
            RECT 62.535 23.74 62.705 25.77 ; 
            RECT 33.44 23.27 33.77 23.6 ; 
            RECT 41.73 23.27 42.06 23.6 ; 
            RECT 58.31 23.27 58.64 23.6 ; 
            RECT 29.375 28.005 29.545 28.335 ; 
            RECT 30.165 28.005 30.335 28.335 ; 
            RECT 29.69 27.435 30.02 27.765 ; 
            RECT 29.375 30.655 29.545 40.505 ; 
            RECT 39.665 30.655 39.835 40.505 ; 
            RECT 34.44 40.735 34.77 41.065 ; 
            RECT 28.815 26.03 63.265 26.44 ; 
            RECT 28.815 29.895 63.265 30.305 ; 
            RECT 28.405 13.905 63.675 14.315 ; 
            RECT 28.405 41.745 63.675 42.155 ; 
            RECT 28.405 14.315 28.815 41.745 ; 
            RECT 63.265 14.315 63.675 41.745 ; 
            RECT 71.14 15.39 71.31 17.42 ; 
            RECT 71.93 15.39 72.1 17.42 ; 
            RECT 72.72 15.39 72.89 17.42 ; 
            RECT 73.51 15.39 73.68 17.42 ; 
            RECT 71.455 14.92 71.785 15.25 ; 
            RECT 72.245 14.92 72.575 15.25 ; 
            RECT 70.17 13.99 74.65 14.4 ; 
            RECT 70.17 20.135 74.65 20.545 ; 
            RECT 70.17 14.4 70.58 20.135 ; 
            RECT 74.24 14.4 74.65 20.135 ; 
            RECT 80.79 15.135 80.96 18.865 ; 
            RECT 82.08 15.135 82.25 18.865 ; 
            RECT 83.37 15.135 83.54 18.865 ; 
            RECT 84.66 15.135 84.83 18.865 ; 
            RECT 85.95 15.135 86.12 18.865 ; 
            RECT 87.24 15.135 87.41 18.865 ; 
            RECT 88.53 15.135 88.7 18.865 ; 
            RECT 89.82 15.135 89.99 18.865 ; 
            RECT 91.11 15.135 91.28 18.865 ; 
            RECT 81.355 19.155 81.685 19.485 ; 
            RECT 85.225 19.155 85.555 19.485 ; 
            RECT 90.385 19.155 90.715 19.485 ; 
            RECT 80.79 24.425 80.96 28.155 ; 
            RECT 82.08 24.425 82.25 28.155 ; 
            RECT 83.37 24.425 83.54 28.155 ; 
            RECT 84.66 24.425 84.83 28.155 ; 
            RECT 85.95 24.425 86.12 28.155 ; 
            RECT 87.24 24.425 87.41 28.155 ; 
            RECT 88.53 24.425 88.7 28.155 ; 
            RECT 89.82 24.425 89.99 28.155 ; 
            RECT 91.11 24.425 91.28 28.155 ; 
            RECT 81.355 23.805 81.685 24.135 ; 
            RECT 85.225 23.805 85.555 24.135 ; 
            RECT 90.385 23.805 90.715 24.135 ; 
            RECT 80.79 30.54 80.96 30.87 ; 
            RECT 81.58 30.54 81.75 30.87 ; 
            RECT 81.105 29.97 81.435 30.3 ; 
            RECT 80.79 33.19 80.96 43.04 ; 
            RECT 91.08 33.19 91.25 43.04 ; 
            RECT 85.855 43.27 86.185 43.6 ; 
            RECT 80.23 28.565 91.84 28.975 ; 
            RECT 80.23 32.43 91.84 32.84 ; 
            RECT 79.82 13.96 92.25 14.37 ; 
            RECT 79.82 44.28 92.25 44.69 ; 
            RECT 79.82 14.37 80.23 44.28 ; 
            RECT 91.84 14.37 92.25 44.28 ; 
        LAYER met1 ;
            RECT 5.095 8.31 5.415 8.63 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 14.38 1.32 14.7 ; 
            RECT 1.03 2.31 1.29 14.54 ; 
            RECT 0 8.31 0.32 8.63 ; 
            RECT 0 47.58 0.32 47.9 ; 
            RECT 0.03 8.31 0.29 47.9 ; 
            RECT 14.21 34.48 14.53 34.8 ; 
            RECT 14.21 47.1 14.53 47.42 ; 
            RECT 14.24 34.48 14.5 47.42 ; 
            RECT 23.36 49.5 23.68 49.82 ; 
            RECT 23.39 34.615 23.65 49.82 ; 
            RECT 2.955 49.5 3.275 49.82 ; 
            RECT 2.985 24.43 3.245 49.82 ; 
            RECT 25.62 49.5 25.94 49.82 ; 
            RECT 25.65 10.27 25.91 49.82 ; 
            RECT 65.155 49.5 65.475 49.82 ; 
            RECT 65.185 43.605 65.445 49.82 ; 
            RECT 66.075 47.1 66.395 47.42 ; 
            RECT 66.105 43.605 66.365 47.42 ; 
            RECT 66.535 48.06 66.855 48.38 ; 
            RECT 66.565 43.605 66.825 48.38 ; 
            RECT 66.995 47.58 67.315 47.9 ; 
            RECT 67.025 43.605 67.285 47.9 ; 
            RECT 64.235 51.42 64.555 51.74 ; 
            RECT 64.265 43.605 64.525 51.74 ; 
            RECT 65.615 49.02 65.935 49.34 ; 
            RECT 65.645 43.605 65.905 49.34 ; 
            RECT 64.695 50.46 65.015 50.78 ; 
            RECT 64.725 43.605 64.985 50.78 ; 
            RECT 67.455 48.54 67.775 48.86 ; 
            RECT 67.485 43.605 67.745 48.86 ; 
            RECT 75.21 49.5 75.53 49.82 ; 
            RECT 75.24 21.515 75.5 49.82 ; 
            RECT 75.67 51.42 75.99 51.74 ; 
            RECT 75.7 21.515 75.96 51.74 ; 
            RECT 76.13 48.54 76.45 48.86 ; 
            RECT 76.16 21.515 76.42 48.86 ; 
            RECT 76.59 50.94 76.91 51.26 ; 
            RECT 76.62 21.515 76.88 51.26 ; 
            RECT 92.81 49.98 93.13 50.3 ; 
            RECT 92.84 46.14 93.1 50.3 ; 
            RECT 93.27 51.42 93.59 51.74 ; 
            RECT 93.3 46.14 93.56 51.74 ; 
            RECT 94.19 48.06 94.51 48.38 ; 
            RECT 94.22 46.14 94.48 48.38 ; 
            RECT 94.65 49.02 94.97 49.34 ; 
            RECT 94.68 46.14 94.94 49.34 ; 
            RECT 93.73 50.46 94.05 50.78 ; 
            RECT 93.76 46.14 94.02 50.78 ; 
            RECT 4.21 9.475 6.3 9.705 ; 
            RECT 68.38 9.475 70.47 9.705 ; 
            RECT 4.21 8.915 6.3 9.145 ; 
            RECT 68.38 8.915 70.47 9.145 ; 
            RECT 4.21 8.355 6.3 8.585 ; 
            RECT 68.38 8.355 70.47 8.585 ; 
            RECT 4.21 7.795 6.3 8.025 ; 
            RECT 68.38 7.795 70.47 8.025 ; 
            RECT 4.21 7.235 6.3 7.465 ; 
            RECT 68.38 7.235 70.47 7.465 ; 
            RECT 4.21 6.675 6.3 6.905 ; 
            RECT 68.38 6.675 70.47 6.905 ; 
            RECT 4.21 6.115 6.3 6.345 ; 
            RECT 68.38 6.115 70.47 6.345 ; 
            RECT 4.21 5.555 6.3 5.785 ; 
            RECT 68.38 5.555 70.47 5.785 ; 
            RECT 4.21 4.995 6.3 5.225 ; 
            RECT 68.38 4.995 70.47 5.225 ; 
            RECT 4.21 4.435 6.3 4.665 ; 
            RECT 68.38 4.435 70.47 4.665 ; 
            RECT 4.21 3.875 6.3 4.105 ; 
            RECT 68.38 3.875 70.47 4.105 ; 
            RECT 4.21 3.315 6.3 3.545 ; 
            RECT 68.38 3.315 70.47 3.545 ; 
            RECT 4.21 2.755 6.3 2.985 ; 
            RECT 68.38 2.755 70.47 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 68.38 2.195 70.47 2.425 ; 
            RECT 4.21 1.635 6.3 1.865 ; 
            RECT 68.38 1.635 70.47 1.865 ; 
            RECT 4.21 1.075 6.3 1.305 ; 
            RECT 68.38 1.075 70.47 1.305 ; 
            RECT 3.285 0.125 3.695 10.655 ; 
            RECT 70.985 0.125 71.395 10.655 ; 
            RECT 3.695 10.245 70.985 10.655 ; 
            RECT 3.695 0.125 70.985 0.535 ; 
            RECT 4.21 8.915 6.3 10.655 ; 
            RECT 68.38 8.915 70.47 10.655 ; 
            RECT 4.21 0.125 6.3 1.865 ; 
            RECT 68.38 0.125 70.47 1.865 ; 
            RECT 4.21 8.355 6.3 8.585 ; 
            RECT 68.38 7.795 70.47 8.585 ; 
            RECT 4.21 7.235 6.3 8.025 ; 
            RECT 68.38 6.675 70.47 7.465 ; 
            RECT 4.21 6.115 6.3 6.905 ; 
            RECT 68.38 5.555 70.47 6.345 ; 
            RECT 4.21 4.995 6.3 5.785 ; 
            RECT 68.38 4.435 70.47 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 68.38 3.315 70.47 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 68.38 2.195 70.47 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 4.21 8.355 6.3 8.585 ; 
            RECT 68.38 7.795 70.47 8.585 ; 
            RECT 4.21 7.235 6.3 8.025 ; 
            RECT 68.38 6.675 70.47 7.465 ; 
            RECT 4.21 6.115 6.3 6.905 ; 
            RECT 68.38 5.555 70.47 6.345 ; 
            RECT 4.21 4.995 6.3 5.785 ; 
            RECT 68.38 4.435 70.47 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 68.38 3.315 70.47 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 68.38 2.195 70.47 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 3.285 0.125 3.695 10.655 ; 
            RECT 5.17 16.29 8.37 19.49 ; 
            RECT 4.365 15.485 9.175 15.845 ; 
            RECT 4.365 19.935 9.175 20.295 ; 
            RECT 4.365 15.845 4.725 19.935 ; 
            RECT 8.815 15.845 9.175 19.935 ; 
            RECT 5.17 22.99 8.37 26.19 ; 
            RECT 4.365 22.185 9.175 22.545 ; 
            RECT 4.365 26.635 9.175 26.995 ; 
            RECT 4.365 22.545 4.725 26.635 ; 
            RECT 8.815 22.545 9.175 26.635 ; 
            RECT 5.17 29.69 8.37 32.89 ; 
            RECT 4.365 28.885 9.175 29.245 ; 
            RECT 4.365 33.335 9.175 33.695 ; 
            RECT 4.365 29.245 4.725 33.335 ; 
            RECT 8.815 29.245 9.175 33.335 ; 
            RECT 11.87 16.29 15.07 19.49 ; 
            RECT 11.065 15.485 15.875 15.845 ; 
            RECT 11.065 19.935 15.875 20.295 ; 
            RECT 11.065 15.845 11.425 19.935 ; 
            RECT 15.515 15.845 15.875 19.935 ; 
            RECT 11.87 22.99 15.07 26.19 ; 
            RECT 11.065 22.185 15.875 22.545 ; 
            RECT 11.065 26.635 15.875 26.995 ; 
            RECT 11.065 22.545 11.425 26.635 ; 
            RECT 15.515 22.545 15.875 26.635 ; 
            RECT 11.87 29.69 15.07 32.89 ; 
            RECT 11.065 28.885 15.875 29.245 ; 
            RECT 11.065 33.335 15.875 33.695 ; 
            RECT 11.065 29.245 11.425 33.335 ; 
            RECT 15.515 29.245 15.875 33.335 ; 
            RECT 18.57 16.29 21.77 19.49 ; 
            RECT 17.765 15.485 22.575 15.845 ; 
            RECT 17.765 19.935 22.575 20.295 ; 
            RECT 17.765 15.845 18.125 19.935 ; 
            RECT 22.215 15.845 22.575 19.935 ; 
            RECT 18.57 22.99 21.77 26.19 ; 
            RECT 17.765 22.185 22.575 22.545 ; 
            RECT 17.765 26.635 22.575 26.995 ; 
            RECT 17.765 22.545 18.125 26.635 ; 
            RECT 22.215 22.545 22.575 26.635 ; 
            RECT 18.57 29.69 21.77 32.89 ; 
            RECT 17.765 28.885 22.575 29.245 ; 
            RECT 17.765 33.335 22.575 33.695 ; 
            RECT 17.765 29.245 18.125 33.335 ; 
            RECT 22.215 29.245 22.575 33.335 ; 
            RECT 8.815 17.59 11.425 18.19 ; 
            RECT 6.47 19.935 7.07 22.545 ; 
            RECT 8.815 24.29 11.425 24.89 ; 
            RECT 6.47 26.635 7.07 29.245 ; 
            RECT 8.815 30.99 11.425 31.59 ; 
            RECT 15.515 17.59 18.125 18.19 ; 
            RECT 13.17 19.935 13.77 22.545 ; 
            RECT 15.515 24.29 18.125 24.89 ; 
            RECT 13.17 26.635 13.77 29.245 ; 
            RECT 15.515 30.99 18.125 31.59 ; 
            RECT 19.87 19.935 20.47 22.545 ; 
            RECT 19.87 26.635 20.47 29.245 ; 
            RECT 4.055 24.29 4.725 24.89 ; 
            RECT 22.885 13.905 24.155 35.275 ; 
            RECT 2.785 24.29 4.055 24.89 ; 
            RECT 29.33 15.18 29.59 18.71 ; 
            RECT 33.62 15.18 33.88 18.71 ; 
            RECT 31.475 19.12 31.735 19.41 ; 
            RECT 34.51 15.18 34.77 18.71 ; 
            RECT 38.8 15.18 39.06 18.71 ; 
            RECT 36.655 19.12 36.915 19.41 ; 
            RECT 39.69 15.18 39.95 18.71 ; 
            RECT 43.98 15.18 44.24 18.71 ; 
            RECT 48.27 15.18 48.53 18.71 ; 
            RECT 41.835 19.12 42.095 19.41 ; 
            RECT 49.16 15.18 49.42 18.71 ; 
            RECT 53.45 15.18 53.71 18.71 ; 
            RECT 51.305 19.12 51.565 19.41 ; 
            RECT 54.34 15.18 54.6 18.71 ; 
            RECT 58.63 15.18 58.89 18.71 ; 
            RECT 56.485 19.12 56.745 19.41 ; 
            RECT 29.33 15.18 29.59 20.43 ; 
            RECT 33.62 15.18 33.88 20.43 ; 
            RECT 34.51 15.18 34.77 21.39 ; 
            RECT 38.8 15.18 39.06 20.91 ; 
            RECT 39.69 15.18 39.95 21.87 ; 
            RECT 43.98 15.18 44.24 19.95 ; 
            RECT 48.27 15.18 48.53 21.87 ; 
            RECT 49.16 15.18 49.42 20.91 ; 
            RECT 53.45 15.18 53.71 21.39 ; 
            RECT 54.34 15.18 54.6 20.43 ; 
            RECT 58.63 15.18 58.89 20.43 ; 
            RECT 31.475 19.12 31.735 20.43 ; 
            RECT 36.655 19.12 36.915 20.91 ; 
            RECT 41.835 19.12 42.095 20.91 ; 
            RECT 51.305 19.12 51.565 20.91 ; 
            RECT 56.485 19.12 56.745 20.43 ; 
            RECT 29.33 23.71 29.59 25.8 ; 
            RECT 37.62 23.71 37.88 25.8 ; 
            RECT 45.91 23.71 46.17 25.8 ; 
            RECT 54.2 23.71 54.46 25.8 ; 
            RECT 62.49 23.71 62.75 25.8 ; 
            RECT 33.475 23.29 33.735 23.58 ; 
            RECT 41.765 23.29 42.025 23.58 ; 
            RECT 58.345 23.29 58.605 23.58 ; 
            RECT 29.33 22.27 29.59 25.8 ; 
            RECT 37.62 22.27 37.88 25.8 ; 
            RECT 45.91 22.75 46.17 25.8 ; 
            RECT 54.2 22.27 54.46 25.8 ; 
            RECT 62.49 22.27 62.75 25.8 ; 
            RECT 33.475 22.27 33.735 23.58 ; 
            RECT 41.765 22.75 42.025 23.58 ; 
            RECT 58.345 22.27 58.605 23.58 ; 
            RECT 29.33 28.025 29.59 28.315 ; 
            RECT 30.12 28.025 30.38 28.315 ; 
            RECT 29.725 27.455 29.985 27.745 ; 
            RECT 29.725 26.915 29.985 27.745 ; 
            RECT 29.33 28.025 29.59 29.07 ; 
            RECT 30.12 28.025 30.38 29.55 ; 
            RECT 29.33 30.755 29.59 40.405 ; 
            RECT 39.62 30.755 39.88 40.405 ; 
            RECT 34.475 40.755 34.735 41.045 ; 
            RECT 29.33 30.755 29.59 41.585 ; 
            RECT 39.62 30.755 39.88 41.585 ; 
            RECT 34.475 40.755 34.735 42.065 ; 
            RECT 64.265 19.49 64.525 44.265 ; 
            RECT 64.725 26.775 64.985 44.265 ; 
            RECT 65.185 19.97 65.445 44.265 ; 
            RECT 65.645 22.61 65.905 44.265 ; 
            RECT 66.105 20.93 66.365 44.265 ; 
            RECT 66.565 20.45 66.825 44.265 ; 
            RECT 67.025 21.41 67.285 44.265 ; 
            RECT 67.485 28.61 67.745 44.265 ; 
            RECT 63.31 20.11 63.63 20.43 ; 
            RECT 63.31 22.27 63.63 22.59 ; 
            RECT 63.31 41.265 63.63 41.585 ; 
            RECT 64.265 43.265 64.525 44.265 ; 
            RECT 64.725 43.265 64.985 44.265 ; 
            RECT 65.185 43.265 65.445 44.265 ; 
            RECT 65.645 43.265 65.905 44.265 ; 
            RECT 66.105 43.265 66.365 44.265 ; 
            RECT 66.565 43.265 66.825 44.265 ; 
            RECT 67.025 43.265 67.285 44.265 ; 
            RECT 67.485 43.265 67.745 44.265 ; 
            RECT 71.095 15.36 71.355 17.45 ; 
            RECT 71.885 15.36 72.145 17.45 ; 
            RECT 72.675 15.36 72.935 17.45 ; 
            RECT 73.465 15.36 73.725 17.45 ; 
            RECT 71.49 14.94 71.75 15.23 ; 
            RECT 72.28 14.94 72.54 15.23 ; 
            RECT 71.49 13.92 71.75 15.23 ; 
            RECT 72.28 14.4 72.54 15.23 ; 
            RECT 71.095 15.36 71.355 18.055 ; 
            RECT 71.885 15.36 72.145 18.535 ; 
            RECT 72.675 15.36 72.935 19.015 ; 
            RECT 73.465 15.36 73.725 19.495 ; 
            RECT 75.24 19.515 75.5 22.175 ; 
            RECT 75.7 13.78 75.96 22.175 ; 
            RECT 76.16 18.555 76.42 22.175 ; 
            RECT 76.62 19.035 76.88 22.175 ; 
            RECT 77.08 14.26 77.34 18.675 ; 
            RECT 74.285 19.655 74.605 19.975 ; 
            RECT 75.24 21.175 75.5 22.175 ; 
            RECT 75.7 21.175 75.96 22.175 ; 
            RECT 76.16 21.175 76.42 22.175 ; 
            RECT 76.62 21.175 76.88 22.175 ; 
            RECT 80.745 15.235 81.005 18.765 ; 
            RECT 82.035 15.235 82.295 18.765 ; 
            RECT 83.325 15.235 83.585 18.765 ; 
            RECT 84.615 15.235 84.875 18.765 ; 
            RECT 85.905 15.235 86.165 18.765 ; 
            RECT 87.195 15.235 87.455 18.765 ; 
            RECT 88.485 15.235 88.745 18.765 ; 
            RECT 89.775 15.235 90.035 18.765 ; 
            RECT 91.065 15.235 91.325 18.765 ; 
            RECT 81.39 19.175 81.65 19.465 ; 
            RECT 85.26 19.175 85.52 19.465 ; 
            RECT 90.42 19.175 90.68 19.465 ; 
            RECT 80.745 15.235 81.005 20.005 ; 
            RECT 82.035 15.235 82.295 20.005 ; 
            RECT 83.325 15.235 83.585 20.485 ; 
            RECT 84.615 15.235 84.875 20.005 ; 
            RECT 85.905 15.235 86.165 20.965 ; 
            RECT 87.195 15.235 87.455 20.005 ; 
            RECT 88.485 15.235 88.745 21.445 ; 
            RECT 89.775 15.235 90.035 20.005 ; 
            RECT 91.065 15.235 91.325 20.005 ; 
            RECT 81.39 19.175 81.65 20.005 ; 
            RECT 85.26 19.175 85.52 20.485 ; 
            RECT 90.42 19.175 90.68 20.005 ; 
            RECT 80.745 24.525 81.005 28.055 ; 
            RECT 82.035 24.525 82.295 28.055 ; 
            RECT 83.325 24.525 83.585 28.055 ; 
            RECT 84.615 24.525 84.875 28.055 ; 
            RECT 85.905 24.525 86.165 28.055 ; 
            RECT 87.195 24.525 87.455 28.055 ; 
            RECT 88.485 24.525 88.745 28.055 ; 
            RECT 89.775 24.525 90.035 28.055 ; 
            RECT 91.065 24.525 91.325 28.055 ; 
            RECT 81.39 23.825 81.65 24.115 ; 
            RECT 85.26 23.825 85.52 24.115 ; 
            RECT 90.42 23.825 90.68 24.115 ; 
            RECT 80.745 21.845 81.005 28.055 ; 
            RECT 82.035 21.845 82.295 28.055 ; 
            RECT 83.325 23.285 83.585 28.055 ; 
            RECT 84.615 21.845 84.875 28.055 ; 
            RECT 85.905 22.805 86.165 28.055 ; 
            RECT 87.195 21.845 87.455 28.055 ; 
            RECT 88.485 22.325 88.745 28.055 ; 
            RECT 89.775 21.845 90.035 28.055 ; 
            RECT 91.065 21.845 91.325 28.055 ; 
            RECT 81.39 21.845 81.65 24.115 ; 
            RECT 85.26 22.325 85.52 24.115 ; 
            RECT 90.42 21.845 90.68 24.115 ; 
            RECT 80.745 30.56 81.005 30.85 ; 
            RECT 81.535 30.56 81.795 30.85 ; 
            RECT 81.14 29.99 81.4 30.28 ; 
            RECT 81.14 29.45 81.4 30.28 ; 
            RECT 80.745 30.56 81.005 32.085 ; 
            RECT 81.535 30.56 81.795 31.605 ; 
            RECT 80.745 33.29 81.005 42.94 ; 
            RECT 91.035 33.29 91.295 42.94 ; 
            RECT 85.89 43.29 86.15 43.58 ; 
            RECT 80.745 33.29 81.005 44.12 ; 
            RECT 91.035 33.29 91.295 44.12 ; 
            RECT 85.89 43.29 86.15 44.6 ; 
            RECT 92.84 19.545 93.1 46.8 ; 
            RECT 93.3 20.025 93.56 46.8 ; 
            RECT 93.76 29.31 94.02 46.8 ; 
            RECT 94.22 20.505 94.48 46.8 ; 
            RECT 94.68 20.985 94.94 46.8 ; 
            RECT 91.885 19.685 92.205 20.005 ; 
            RECT 91.885 21.845 92.205 22.165 ; 
            RECT 91.885 31.285 92.205 31.605 ; 
            RECT 91.885 43.8 92.205 44.12 ; 
            RECT 92.84 45.8 93.1 46.8 ; 
            RECT 93.3 45.8 93.56 46.8 ; 
            RECT 93.76 45.8 94.02 46.8 ; 
            RECT 94.22 45.8 94.48 46.8 ; 
            RECT 94.68 45.8 94.94 46.8 ; 
        LAYER met2 ;
            RECT 5.095 8.31 5.415 8.63 ; 
            RECT 0.16 8.31 5.255 8.63 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 1.16 2.15 5.255 2.47 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 14.38 1.32 14.7 ; 
            RECT 1.16 14.14 5.97 14.94 ; 
            RECT 14.21 47.1 66.395 47.42 ; 
            RECT 14.21 47.1 66.395 47.42 ; 
            RECT 0 47.58 67.315 47.9 ; 
            RECT 0 47.58 67.315 47.9 ; 
            RECT 66.535 48.06 94.51 48.38 ; 
            RECT 66.535 48.06 94.51 48.38 ; 
            RECT 67.455 48.54 76.45 48.86 ; 
            RECT 67.455 48.54 76.45 48.86 ; 
            RECT 65.615 49.02 94.97 49.34 ; 
            RECT 65.615 49.02 94.97 49.34 ; 
            RECT 2.955 49.5 75.53 49.82 ; 
            RECT 2.955 49.5 75.53 49.82 ; 
            RECT 92.81 49.98 93.13 50.3 ; 
            RECT 92.81 49.98 93.13 50.3 ; 
            RECT 64.695 50.46 94.05 50.78 ; 
            RECT 64.695 50.46 94.05 50.78 ; 
            RECT 76.59 50.94 76.91 51.26 ; 
            RECT 76.59 50.94 76.91 51.26 ; 
            RECT 64.235 51.42 93.59 51.74 ; 
            RECT 64.235 51.42 93.59 51.74 ; 
            RECT 0 8.31 0.32 8.63 ; 
            RECT 0 47.58 0.32 47.9 ; 
            RECT 14.21 34.48 14.53 34.8 ; 
            RECT 14.21 47.1 14.53 47.42 ; 
            RECT 23.36 49.5 23.68 49.82 ; 
            RECT 2.955 49.5 3.275 49.82 ; 
            RECT 25.62 49.5 25.94 49.82 ; 
            RECT 65.155 49.5 65.475 49.82 ; 
            RECT 66.075 47.1 66.395 47.42 ; 
            RECT 66.535 48.06 66.855 48.38 ; 
            RECT 66.995 47.58 67.315 47.9 ; 
            RECT 64.235 51.42 64.555 51.74 ; 
            RECT 65.615 49.02 65.935 49.34 ; 
            RECT 64.695 50.46 65.015 50.78 ; 
            RECT 67.455 48.54 67.775 48.86 ; 
            RECT 75.21 49.5 75.53 49.82 ; 
            RECT 75.67 51.42 75.99 51.74 ; 
            RECT 76.13 48.54 76.45 48.86 ; 
            RECT 76.59 50.94 76.91 51.26 ; 
            RECT 92.81 49.98 93.13 50.3 ; 
            RECT 93.27 51.42 93.59 51.74 ; 
            RECT 94.19 48.06 94.51 48.38 ; 
            RECT 94.65 49.02 94.97 49.34 ; 
            RECT 93.73 50.46 94.05 50.78 ; 
            RECT 5.47 14.14 6.27 32.89 ; 
            RECT 12.17 14.14 12.97 32.89 ; 
            RECT 18.87 14.14 19.67 32.89 ; 
            RECT 13.97 22.99 14.77 34.005 ; 
            RECT 5.47 14.14 19.67 14.94 ; 
            RECT 13.97 34.005 14.77 35.275 ; 
            RECT 43.98 19.63 64.525 19.95 ; 
            RECT 29.33 20.11 65.445 20.43 ; 
            RECT 36.655 20.59 66.825 20.91 ; 
            RECT 34.51 21.07 66.365 21.39 ; 
            RECT 39.69 21.55 67.285 21.87 ; 
            RECT 29.33 22.27 65.445 22.59 ; 
            RECT 41.765 22.75 65.905 23.07 ; 
            RECT 29.725 26.915 64.985 27.235 ; 
            RECT 29.33 28.75 67.745 29.07 ; 
            RECT 30.12 29.23 66.825 29.55 ; 
            RECT 29.33 41.265 65.445 41.585 ; 
            RECT 34.475 41.745 65.905 42.065 ; 
            RECT 71.49 13.92 75.96 14.24 ; 
            RECT 72.28 14.4 77.34 14.72 ; 
            RECT 71.095 17.735 75.96 18.055 ; 
            RECT 71.885 18.215 77.34 18.535 ; 
            RECT 72.675 18.695 76.42 19.015 ; 
            RECT 73.465 19.175 76.88 19.495 ; 
            RECT 71.08 19.655 75.5 19.975 ; 
            RECT 80.745 19.685 93.1 20.005 ; 
            RECT 83.325 20.165 93.56 20.485 ; 
            RECT 85.905 20.645 94.48 20.965 ; 
            RECT 88.485 21.125 94.94 21.445 ; 
            RECT 80.745 21.845 93.1 22.165 ; 
            RECT 85.26 22.325 93.56 22.645 ; 
            RECT 85.905 22.805 94.48 23.125 ; 
            RECT 83.325 23.285 94.94 23.605 ; 
            RECT 81.14 29.45 94.02 29.77 ; 
            RECT 81.535 31.285 93.1 31.605 ; 
            RECT 80.745 31.765 93.56 32.085 ; 
            RECT 80.745 43.8 93.1 44.12 ; 
            RECT 85.89 44.28 93.56 44.6 ; 
    END 
END bias_core 
END LIBRARY 

