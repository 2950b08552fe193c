# bias_core, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views
VERSION 5.8 ; 
MACRO bias_core
    CLASS BLOCK  ;
    FOREIGN bias_core  ;
    ORIGIN 0 0 ;
    SIZE 133.66 BY 47.9 ;
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 65.615 45.66 95.12 45.98 ; 
        END 
    END NBIAS 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 2.955 46.14 75.44 46.46 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 92.96 46.62 93.28 46.94 ; 
        END 
    END VDD 
    PIN EN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 64.695 47.1 94.2 47.42 ; 
        END 
    END EN 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 64.235 47.58 93.74 47.9 ; 
        END 
    END PBIAS 
    OBS 
        LAYER li1 ;
            RECT 4.175 6.055 6.335 6.405 ; 
            RECT 130.485 6.055 132.645 6.405 ; 
            RECT 4.175 5.495 6.335 5.845 ; 
            RECT 130.485 5.495 132.645 5.845 ; 
            RECT 4.175 4.935 6.335 5.285 ; 
            RECT 130.485 4.935 132.645 5.285 ; 
            RECT 4.175 4.375 6.335 4.725 ; 
            RECT 130.485 4.375 132.645 4.725 ; 
            RECT 4.175 3.815 6.335 4.165 ; 
            RECT 130.485 3.815 132.645 4.165 ; 
            RECT 4.175 3.255 6.335 3.605 ; 
            RECT 130.485 3.255 132.645 3.605 ; 
            RECT 4.175 2.695 6.335 3.045 ; 
            RECT 130.485 2.695 132.645 3.045 ; 
            RECT 4.175 2.135 6.335 2.485 ; 
            RECT 130.485 2.135 132.645 2.485 ; 
            RECT 4.175 1.575 6.335 1.925 ; 
            RECT 130.485 1.575 132.645 1.925 ; 
            RECT 4.175 1.015 6.335 1.365 ; 
            RECT 130.485 1.015 132.645 1.365 ; 
            RECT 3.285 0.125 3.695 7.295 ; 
            RECT 133.125 0.125 133.535 7.295 ; 
            RECT 3.695 6.885 133.125 7.295 ; 
            RECT 3.695 0.125 133.125 0.535 ; 
            RECT 5.07 12.83 8.47 16.23 ; 
            RECT 4.365 12.125 9.175 12.485 ; 
            RECT 4.365 16.575 9.175 16.935 ; 
            RECT 4.365 12.485 4.725 16.575 ; 
            RECT 8.815 12.485 9.175 16.575 ; 
            RECT 5.07 19.53 8.47 22.93 ; 
            RECT 4.365 18.825 9.175 19.185 ; 
            RECT 4.365 23.275 9.175 23.635 ; 
            RECT 4.365 19.185 4.725 23.275 ; 
            RECT 8.815 19.185 9.175 23.275 ; 
            RECT 5.07 26.23 8.47 29.63 ; 
            RECT 4.365 25.525 9.175 25.885 ; 
            RECT 4.365 29.975 9.175 30.335 ; 
            RECT 4.365 25.885 4.725 29.975 ; 
            RECT 8.815 25.885 9.175 29.975 ; 
            RECT 11.77 12.83 15.17 16.23 ; 
            RECT 11.065 12.125 15.875 12.485 ; 
            RECT 11.065 16.575 15.875 16.935 ; 
            RECT 11.065 12.485 11.425 16.575 ; 
            RECT 15.515 12.485 15.875 16.575 ; 
            RECT 11.77 19.53 15.17 22.93 ; 
            RECT 11.065 18.825 15.875 19.185 ; 
            RECT 11.065 23.275 15.875 23.635 ; 
            RECT 11.065 19.185 11.425 23.275 ; 
            RECT 15.515 19.185 15.875 23.275 ; 
            RECT 11.77 26.23 15.17 29.63 ; 
            RECT 11.065 25.525 15.875 25.885 ; 
            RECT 11.065 29.975 15.875 30.335 ; 
            RECT 11.065 25.885 11.425 29.975 ; 
            RECT 15.515 25.885 15.875 29.975 ; 
            RECT 18.47 12.83 21.87 16.23 ; 
            RECT 17.765 12.125 22.575 12.485 ; 
            RECT 17.765 16.575 22.575 16.935 ; 
            RECT 17.765 12.485 18.125 16.575 ; 
            RECT 22.215 12.485 22.575 16.575 ; 
            RECT 18.47 19.53 21.87 22.93 ; 
            RECT 17.765 18.825 22.575 19.185 ; 
            RECT 17.765 23.275 22.575 23.635 ; 
            RECT 17.765 19.185 18.125 23.275 ; 
            RECT 22.215 19.185 22.575 23.275 ; 
            RECT 18.47 26.23 21.87 29.63 ; 
            RECT 17.765 25.525 22.575 25.885 ; 
            RECT 17.765 29.975 22.575 30.335 ; 
            RECT 17.765 25.885 18.125 29.975 ; 
            RECT 22.215 25.885 22.575 29.975 ; 
            RECT 2.785 10.545 24.155 11.815 ; 
            RECT 2.785 17.245 24.155 18.515 ; 
            RECT 2.785 23.945 24.155 25.215 ; 
            RECT 2.785 30.645 24.155 31.915 ; 
            RECT 2.785 11.815 4.055 17.245 ; 
            RECT 2.785 18.515 4.055 23.945 ; 
            RECT 2.785 25.215 4.055 30.645 ; 
            RECT 9.485 11.815 10.755 17.245 ; 
            RECT 9.485 18.515 10.755 23.945 ; 
            RECT 9.485 25.215 10.755 30.645 ; 
            RECT 16.185 11.815 17.455 17.245 ; 
            RECT 16.185 18.515 17.455 23.945 ; 
            RECT 16.185 25.215 17.455 30.645 ; 
            RECT 22.885 11.815 24.155 17.245 ; 
            RECT 22.885 18.515 24.155 23.945 ; 
            RECT 22.885 25.215 24.155 30.645 ; 
            RECT 29.375 11.72 29.545 15.45 ; 
            RECT 33.665 11.72 33.835 15.45 ; 
            RECT 31.44 15.74 31.77 16.07 ; 
            RECT 34.555 11.72 34.725 15.45 ; 
            RECT 38.845 11.72 39.015 15.45 ; 
            RECT 36.62 15.74 36.95 16.07 ; 
            RECT 39.735 11.72 39.905 15.45 ; 
            RECT 44.025 11.72 44.195 15.45 ; 
            RECT 48.315 11.72 48.485 15.45 ; 
            RECT 41.8 15.74 42.13 16.07 ; 
            RECT 49.205 11.72 49.375 15.45 ; 
            RECT 53.495 11.72 53.665 15.45 ; 
            RECT 51.27 15.74 51.6 16.07 ; 
            RECT 54.385 11.72 54.555 15.45 ; 
            RECT 58.675 11.72 58.845 15.45 ; 
            RECT 56.45 15.74 56.78 16.07 ; 
            RECT 29.375 20.38 29.545 22.41 ; 
            RECT 37.665 20.38 37.835 22.41 ; 
            RECT 45.955 20.38 46.125 22.41 ; 
            RECT 54.245 20.38 54.415 22.41 ; 
            RECT 62.535 20.38 62.705 22.41 ; 
            RECT 33.44 19.91 33.77 20.24 ; 
            RECT 41.73 19.91 42.06 20.24 ; 
            RECT 58.31 19.91 58.64 20.24 ; 
            RECT 29.375 24.645 29.545 24.975 ; 
            RECT 30.165 24.645 30.335 24.975 ; 
            RECT 29.69 24.075 30.02 24.405 ; 
            RECT 29.375 27.295 29.545 37.145 ; 
            RECT 39.665 27.295 39.835 37.145 ; 
            RECT 34.44 37.375 34.77 37.705 ; 
            RECT 28.815 22.67 63.265 23.08 ; 
            RECT 28.815 26.535 63.265 26.945 ; 
            RECT 28.405 10.545 63.675 10.955 ; 
            RECT 28.405 38.385 63.675 38.795 ; 
            RECT 28.405 10.955 28.815 38.385 ; 
            RECT 63.265 10.955 63.675 38.385 ; 
            RECT 71.84 12.03 72.01 14.06 ; 
            RECT 72.63 12.03 72.8 14.06 ; 
            RECT 73.42 12.03 73.59 14.06 ; 
            RECT 72.155 11.56 72.485 11.89 ; 
            RECT 72.945 11.56 73.275 11.89 ; 
            RECT 70.87 10.63 74.56 11.04 ; 
            RECT 70.87 16.295 74.56 16.705 ; 
            RECT 70.87 11.04 71.28 16.295 ; 
            RECT 74.15 11.04 74.56 16.295 ; 
            RECT 80.94 11.775 81.11 15.505 ; 
            RECT 82.23 11.775 82.4 15.505 ; 
            RECT 83.52 11.775 83.69 15.505 ; 
            RECT 84.81 11.775 84.98 15.505 ; 
            RECT 86.1 11.775 86.27 15.505 ; 
            RECT 87.39 11.775 87.56 15.505 ; 
            RECT 88.68 11.775 88.85 15.505 ; 
            RECT 89.97 11.775 90.14 15.505 ; 
            RECT 91.26 11.775 91.43 15.505 ; 
            RECT 81.505 15.795 81.835 16.125 ; 
            RECT 85.375 15.795 85.705 16.125 ; 
            RECT 90.535 15.795 90.865 16.125 ; 
            RECT 80.94 21.065 81.11 24.795 ; 
            RECT 82.23 21.065 82.4 24.795 ; 
            RECT 83.52 21.065 83.69 24.795 ; 
            RECT 84.81 21.065 84.98 24.795 ; 
            RECT 86.1 21.065 86.27 24.795 ; 
            RECT 87.39 21.065 87.56 24.795 ; 
            RECT 88.68 21.065 88.85 24.795 ; 
            RECT 89.97 21.065 90.14 24.795 ; 
            RECT 91.26 21.065 91.43 24.795 ; 
            RECT 81.505 20.445 81.835 20.775 ; 
            RECT 85.375 20.445 85.705 20.775 ; 
            RECT 90.535 20.445 90.865 20.775 ; 
            RECT 80.94 27.18 81.11 27.51 ; 
            RECT 81.73 27.18 81.9 27.51 ; 
            RECT 81.255 26.61 81.585 26.94 ; 
            RECT 80.94 29.83 81.11 39.68 ; 
            RECT 91.23 29.83 91.4 39.68 ; 
            RECT 86.005 39.91 86.335 40.24 ; 
            RECT 80.38 25.205 91.99 25.615 ; 
            RECT 80.38 29.07 91.99 29.48 ; 
            RECT 79.97 10.6 92.4 11.01 ; 
            RECT 79.97 40.92 92.4 41.33 ; 
            RECT 79.97 11.01 80.38 40.92 ; 
            RECT 91.99 11.01 92.4 40.92 ; 
        LAYER met1 ;
            RECT 5.095 4.95 5.415 5.27 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 11.02 1.32 11.34 ; 
            RECT 1.03 2.31 1.29 11.18 ; 
            RECT 0 4.95 0.32 5.27 ; 
            RECT 0 44.22 0.32 44.54 ; 
            RECT 0.03 4.95 0.29 44.54 ; 
            RECT 14.21 31.12 14.53 31.44 ; 
            RECT 14.21 43.74 14.53 44.06 ; 
            RECT 14.24 31.12 14.5 44.06 ; 
            RECT 23.36 46.14 23.68 46.46 ; 
            RECT 23.39 31.255 23.65 46.46 ; 
            RECT 2.955 46.14 3.275 46.46 ; 
            RECT 2.985 21.07 3.245 46.46 ; 
            RECT 25.62 46.14 25.94 46.46 ; 
            RECT 25.65 6.91 25.91 46.46 ; 
            RECT 65.155 46.14 65.475 46.46 ; 
            RECT 65.185 40.245 65.445 46.46 ; 
            RECT 66.075 43.74 66.395 44.06 ; 
            RECT 66.105 40.245 66.365 44.06 ; 
            RECT 66.535 44.7 66.855 45.02 ; 
            RECT 66.565 40.245 66.825 45.02 ; 
            RECT 66.995 44.22 67.315 44.54 ; 
            RECT 67.025 40.245 67.285 44.54 ; 
            RECT 64.235 47.58 64.555 47.9 ; 
            RECT 64.265 40.245 64.525 47.9 ; 
            RECT 65.615 45.66 65.935 45.98 ; 
            RECT 65.645 40.245 65.905 45.98 ; 
            RECT 64.695 47.1 65.015 47.42 ; 
            RECT 64.725 40.245 64.985 47.42 ; 
            RECT 67.455 45.18 67.775 45.5 ; 
            RECT 67.485 40.245 67.745 45.5 ; 
            RECT 75.12 46.14 75.44 46.46 ; 
            RECT 75.15 17.675 75.41 46.46 ; 
            RECT 75.58 47.58 75.9 47.9 ; 
            RECT 75.61 17.675 75.87 47.9 ; 
            RECT 76.04 45.18 76.36 45.5 ; 
            RECT 76.07 17.675 76.33 45.5 ; 
            RECT 92.96 46.62 93.28 46.94 ; 
            RECT 92.99 42.78 93.25 46.94 ; 
            RECT 93.42 47.58 93.74 47.9 ; 
            RECT 93.45 42.78 93.71 47.9 ; 
            RECT 94.34 44.7 94.66 45.02 ; 
            RECT 94.37 42.78 94.63 45.02 ; 
            RECT 94.8 45.66 95.12 45.98 ; 
            RECT 94.83 42.78 95.09 45.98 ; 
            RECT 93.88 47.1 94.2 47.42 ; 
            RECT 93.91 42.78 94.17 47.42 ; 
            RECT 4.21 6.115 6.3 6.345 ; 
            RECT 130.52 6.115 132.61 6.345 ; 
            RECT 4.21 5.555 6.3 5.785 ; 
            RECT 130.52 5.555 132.61 5.785 ; 
            RECT 4.21 4.995 6.3 5.225 ; 
            RECT 130.52 4.995 132.61 5.225 ; 
            RECT 4.21 4.435 6.3 4.665 ; 
            RECT 130.52 4.435 132.61 4.665 ; 
            RECT 4.21 3.875 6.3 4.105 ; 
            RECT 130.52 3.875 132.61 4.105 ; 
            RECT 4.21 3.315 6.3 3.545 ; 
            RECT 130.52 3.315 132.61 3.545 ; 
            RECT 4.21 2.755 6.3 2.985 ; 
            RECT 130.52 2.755 132.61 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 130.52 2.195 132.61 2.425 ; 
            RECT 4.21 1.635 6.3 1.865 ; 
            RECT 130.52 1.635 132.61 1.865 ; 
            RECT 4.21 1.075 6.3 1.305 ; 
            RECT 130.52 1.075 132.61 1.305 ; 
            RECT 3.285 0.125 3.695 7.295 ; 
            RECT 133.125 0.125 133.535 7.295 ; 
            RECT 3.695 6.885 133.125 7.295 ; 
            RECT 3.695 0.125 133.125 0.535 ; 
            RECT 4.21 5.555 6.3 7.295 ; 
            RECT 130.52 5.555 132.61 7.295 ; 
            RECT 4.21 0.125 6.3 1.865 ; 
            RECT 130.52 0.125 132.61 1.865 ; 
            RECT 4.21 4.995 6.3 5.225 ; 
            RECT 130.52 4.435 132.61 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 130.52 3.315 132.61 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 130.52 2.195 132.61 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 4.21 4.995 6.3 5.225 ; 
            RECT 130.52 4.435 132.61 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 130.52 3.315 132.61 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 130.52 2.195 132.61 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 3.285 0.125 3.695 7.295 ; 
            RECT 5.17 12.93 8.37 16.13 ; 
            RECT 4.365 12.125 9.175 12.485 ; 
            RECT 4.365 16.575 9.175 16.935 ; 
            RECT 4.365 12.485 4.725 16.575 ; 
            RECT 8.815 12.485 9.175 16.575 ; 
            RECT 5.17 19.63 8.37 22.83 ; 
            RECT 4.365 18.825 9.175 19.185 ; 
            RECT 4.365 23.275 9.175 23.635 ; 
            RECT 4.365 19.185 4.725 23.275 ; 
            RECT 8.815 19.185 9.175 23.275 ; 
            RECT 5.17 26.33 8.37 29.53 ; 
            RECT 4.365 25.525 9.175 25.885 ; 
            RECT 4.365 29.975 9.175 30.335 ; 
            RECT 4.365 25.885 4.725 29.975 ; 
            RECT 8.815 25.885 9.175 29.975 ; 
            RECT 11.87 12.93 15.07 16.13 ; 
            RECT 11.065 12.125 15.875 12.485 ; 
            RECT 11.065 16.575 15.875 16.935 ; 
            RECT 11.065 12.485 11.425 16.575 ; 
            RECT 15.515 12.485 15.875 16.575 ; 
            RECT 11.87 19.63 15.07 22.83 ; 
            RECT 11.065 18.825 15.875 19.185 ; 
            RECT 11.065 23.275 15.875 23.635 ; 
            RECT 11.065 19.185 11.425 23.275 ; 
            RECT 15.515 19.185 15.875 23.275 ; 
            RECT 11.87 26.33 15.07 29.53 ; 
            RECT 11.065 25.525 15.875 25.885 ; 
            RECT 11.065 29.975 15.875 30.335 ; 
            RECT 11.065 25.885 11.425 29.975 ; 
            RECT 15.515 25.885 15.875 29.975 ; 
            RECT 18.57 12.93 21.77 16.13 ; 
            RECT 17.765 12.125 22.575 12.485 ; 
            RECT 17.765 16.575 22.575 16.935 ; 
            RECT 17.765 12.485 18.125 16.575 ; 
            RECT 22.215 12.485 22.575 16.575 ; 
            RECT 18.57 19.63 21.77 22.83 ; 
            RECT 17.765 18.825 22.575 19.185 ; 
            RECT 17.765 23.275 22.575 23.635 ; 
            RECT 17.765 19.185 18.125 23.275 ; 
            RECT 22.215 19.185 22.575 23.275 ; 
            RECT 18.57 26.33 21.77 29.53 ; 
            RECT 17.765 25.525 22.575 25.885 ; 
            RECT 17.765 29.975 22.575 30.335 ; 
            RECT 17.765 25.885 18.125 29.975 ; 
            RECT 22.215 25.885 22.575 29.975 ; 
            RECT 8.815 14.23 11.425 14.83 ; 
            RECT 6.47 16.575 7.07 19.185 ; 
            RECT 8.815 20.93 11.425 21.53 ; 
            RECT 6.47 23.275 7.07 25.885 ; 
            RECT 8.815 27.63 11.425 28.23 ; 
            RECT 15.515 14.23 18.125 14.83 ; 
            RECT 13.17 16.575 13.77 19.185 ; 
            RECT 15.515 20.93 18.125 21.53 ; 
            RECT 13.17 23.275 13.77 25.885 ; 
            RECT 15.515 27.63 18.125 28.23 ; 
            RECT 19.87 16.575 20.47 19.185 ; 
            RECT 19.87 23.275 20.47 25.885 ; 
            RECT 4.055 20.93 4.725 21.53 ; 
            RECT 22.885 10.545 24.155 31.915 ; 
            RECT 2.785 20.93 4.055 21.53 ; 
            RECT 29.33 11.82 29.59 15.35 ; 
            RECT 33.62 11.82 33.88 15.35 ; 
            RECT 31.475 15.76 31.735 16.05 ; 
            RECT 34.51 11.82 34.77 15.35 ; 
            RECT 38.8 11.82 39.06 15.35 ; 
            RECT 36.655 15.76 36.915 16.05 ; 
            RECT 39.69 11.82 39.95 15.35 ; 
            RECT 43.98 11.82 44.24 15.35 ; 
            RECT 48.27 11.82 48.53 15.35 ; 
            RECT 41.835 15.76 42.095 16.05 ; 
            RECT 49.16 11.82 49.42 15.35 ; 
            RECT 53.45 11.82 53.71 15.35 ; 
            RECT 51.305 15.76 51.565 16.05 ; 
            RECT 54.34 11.82 54.6 15.35 ; 
            RECT 58.63 11.82 58.89 15.35 ; 
            RECT 56.485 15.76 56.745 16.05 ; 
            RECT 29.33 11.82 29.59 17.07 ; 
            RECT 33.62 11.82 33.88 17.07 ; 
            RECT 34.51 11.82 34.77 18.03 ; 
            RECT 38.8 11.82 39.06 17.55 ; 
            RECT 39.69 11.82 39.95 18.51 ; 
            RECT 43.98 11.82 44.24 16.59 ; 
            RECT 48.27 11.82 48.53 18.51 ; 
            RECT 49.16 11.82 49.42 17.55 ; 
            RECT 53.45 11.82 53.71 18.03 ; 
            RECT 54.34 11.82 54.6 17.07 ; 
            RECT 58.63 11.82 58.89 17.07 ; 
            RECT 31.475 15.76 31.735 17.07 ; 
            RECT 36.655 15.76 36.915 17.55 ; 
            RECT 41.835 15.76 42.095 17.55 ; 
            RECT 51.305 15.76 51.565 17.55 ; 
            RECT 56.485 15.76 56.745 17.07 ; 
            RECT 29.33 20.35 29.59 22.44 ; 
            RECT 37.62 20.35 37.88 22.44 ; 
            RECT 45.91 20.35 46.17 22.44 ; 
            RECT 54.2 20.35 54.46 22.44 ; 
            RECT 62.49 20.35 62.75 22.44 ; 
            RECT 33.475 19.93 33.735 20.22 ; 
            RECT 41.765 19.93 42.025 20.22 ; 
            RECT 58.345 19.93 58.605 20.22 ; 
            RECT 29.33 18.91 29.59 22.44 ; 
            RECT 37.62 18.91 37.88 22.44 ; 
            RECT 45.91 19.39 46.17 22.44 ; 
            RECT 54.2 18.91 54.46 22.44 ; 
            RECT 62.49 18.91 62.75 22.44 ; 
            RECT 33.475 18.91 33.735 20.22 ; 
            RECT 41.765 19.39 42.025 20.22 ; 
            RECT 58.345 18.91 58.605 20.22 ; 
            RECT 29.33 24.665 29.59 24.955 ; 
            RECT 30.12 24.665 30.38 24.955 ; 
            RECT 29.725 24.095 29.985 24.385 ; 
            RECT 29.725 23.555 29.985 24.385 ; 
            RECT 29.33 24.665 29.59 25.71 ; 
            RECT 30.12 24.665 30.38 26.19 ; 
            RECT 29.33 27.395 29.59 37.045 ; 
            RECT 39.62 27.395 39.88 37.045 ; 
            RECT 34.475 37.395 34.735 37.685 ; 
            RECT 29.33 27.395 29.59 38.225 ; 
            RECT 39.62 27.395 39.88 38.225 ; 
            RECT 34.475 37.395 34.735 38.705 ; 
            RECT 64.265 16.13 64.525 40.905 ; 
            RECT 64.725 23.415 64.985 40.905 ; 
            RECT 65.185 16.61 65.445 40.905 ; 
            RECT 65.645 19.25 65.905 40.905 ; 
            RECT 66.105 17.57 66.365 40.905 ; 
            RECT 66.565 17.09 66.825 40.905 ; 
            RECT 67.025 18.05 67.285 40.905 ; 
            RECT 67.485 25.25 67.745 40.905 ; 
            RECT 63.31 16.75 63.63 17.07 ; 
            RECT 63.31 18.91 63.63 19.23 ; 
            RECT 63.31 37.905 63.63 38.225 ; 
            RECT 64.265 39.905 64.525 40.905 ; 
            RECT 64.725 39.905 64.985 40.905 ; 
            RECT 65.185 39.905 65.445 40.905 ; 
            RECT 65.645 39.905 65.905 40.905 ; 
            RECT 66.105 39.905 66.365 40.905 ; 
            RECT 66.565 39.905 66.825 40.905 ; 
            RECT 67.025 39.905 67.285 40.905 ; 
            RECT 67.485 39.905 67.745 40.905 ; 
            RECT 71.795 12 72.055 14.09 ; 
            RECT 72.585 12 72.845 14.09 ; 
            RECT 73.375 12 73.635 14.09 ; 
            RECT 72.19 11.58 72.45 11.87 ; 
            RECT 72.98 11.58 73.24 11.87 ; 
            RECT 72.19 10.56 72.45 11.87 ; 
            RECT 72.98 11.04 73.24 11.87 ; 
            RECT 71.795 12 72.055 14.695 ; 
            RECT 72.585 12 72.845 15.175 ; 
            RECT 73.375 12 73.635 15.655 ; 
            RECT 75.15 15.675 75.41 18.335 ; 
            RECT 75.61 10.42 75.87 18.335 ; 
            RECT 76.07 15.195 76.33 18.335 ; 
            RECT 76.53 10.9 76.79 15.315 ; 
            RECT 74.195 15.815 74.515 16.135 ; 
            RECT 75.15 17.335 75.41 18.335 ; 
            RECT 75.61 17.335 75.87 18.335 ; 
            RECT 76.07 17.335 76.33 18.335 ; 
            RECT 80.895 11.875 81.155 15.405 ; 
            RECT 82.185 11.875 82.445 15.405 ; 
            RECT 83.475 11.875 83.735 15.405 ; 
            RECT 84.765 11.875 85.025 15.405 ; 
            RECT 86.055 11.875 86.315 15.405 ; 
            RECT 87.345 11.875 87.605 15.405 ; 
            RECT 88.635 11.875 88.895 15.405 ; 
            RECT 89.925 11.875 90.185 15.405 ; 
            RECT 91.215 11.875 91.475 15.405 ; 
            RECT 81.54 15.815 81.8 16.105 ; 
            RECT 85.41 15.815 85.67 16.105 ; 
            RECT 90.57 15.815 90.83 16.105 ; 
            RECT 80.895 11.875 81.155 16.645 ; 
            RECT 82.185 11.875 82.445 16.645 ; 
            RECT 83.475 11.875 83.735 17.125 ; 
            RECT 84.765 11.875 85.025 16.645 ; 
            RECT 86.055 11.875 86.315 17.605 ; 
            RECT 87.345 11.875 87.605 16.645 ; 
            RECT 88.635 11.875 88.895 18.085 ; 
            RECT 89.925 11.875 90.185 16.645 ; 
            RECT 91.215 11.875 91.475 16.645 ; 
            RECT 81.54 15.815 81.8 16.645 ; 
            RECT 85.41 15.815 85.67 17.125 ; 
            RECT 90.57 15.815 90.83 16.645 ; 
            RECT 80.895 21.165 81.155 24.695 ; 
            RECT 82.185 21.165 82.445 24.695 ; 
            RECT 83.475 21.165 83.735 24.695 ; 
            RECT 84.765 21.165 85.025 24.695 ; 
            RECT 86.055 21.165 86.315 24.695 ; 
            RECT 87.345 21.165 87.605 24.695 ; 
            RECT 88.635 21.165 88.895 24.695 ; 
            RECT 89.925 21.165 90.185 24.695 ; 
            RECT 91.215 21.165 91.475 24.695 ; 
            RECT 81.54 20.465 81.8 20.755 ; 
            RECT 85.41 20.465 85.67 20.755 ; 
            RECT 90.57 20.465 90.83 20.755 ; 
            RECT 80.895 18.485 81.155 24.695 ; 
            RECT 82.185 18.485 82.445 24.695 ; 
            RECT 83.475 19.925 83.735 24.695 ; 
            RECT 84.765 18.485 85.025 24.695 ; 
            RECT 86.055 19.445 86.315 24.695 ; 
            RECT 87.345 18.485 87.605 24.695 ; 
            RECT 88.635 18.965 88.895 24.695 ; 
            RECT 89.925 18.485 90.185 24.695 ; 
            RECT 91.215 18.485 91.475 24.695 ; 
            RECT 81.54 18.485 81.8 20.755 ; 
            RECT 85.41 18.965 85.67 20.755 ; 
            RECT 90.57 18.485 90.83 20.755 ; 
            RECT 80.895 27.2 81.155 27.49 ; 
            RECT 81.685 27.2 81.945 27.49 ; 
            RECT 81.29 26.63 81.55 26.92 ; 
            RECT 81.29 26.09 81.55 26.92 ; 
            RECT 80.895 27.2 81.155 28.725 ; 
            RECT 81.685 27.2 81.945 28.245 ; 
            RECT 80.895 29.93 81.155 39.58 ; 
            RECT 91.185 29.93 91.445 39.58 ; 
            RECT 86.04 39.93 86.3 40.22 ; 
            RECT 80.895 29.93 81.155 40.76 ; 
            RECT 91.185 29.93 91.445 40.76 ; 
            RECT 86.04 39.93 86.3 41.24 ; 
            RECT 92.99 16.185 93.25 43.44 ; 
            RECT 93.45 16.665 93.71 43.44 ; 
            RECT 93.91 25.95 94.17 43.44 ; 
            RECT 94.37 17.145 94.63 43.44 ; 
            RECT 94.83 17.625 95.09 43.44 ; 
            RECT 92.035 16.325 92.355 16.645 ; 
            RECT 92.035 18.485 92.355 18.805 ; 
            RECT 92.035 27.925 92.355 28.245 ; 
            RECT 92.035 40.44 92.355 40.76 ; 
            RECT 92.99 42.44 93.25 43.44 ; 
            RECT 93.45 42.44 93.71 43.44 ; 
            RECT 93.91 42.44 94.17 43.44 ; 
            RECT 94.37 42.44 94.63 43.44 ; 
            RECT 94.83 42.44 95.09 43.44 ; 
        LAYER met2 ;
            RECT 5.095 4.95 5.415 5.27 ; 
            RECT 0.16 4.95 5.255 5.27 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 1.16 2.15 5.255 2.47 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 11.02 1.32 11.34 ; 
            RECT 1.16 10.78 5.97 11.58 ; 
            RECT 14.21 43.74 66.395 44.06 ; 
            RECT 14.21 43.74 66.395 44.06 ; 
            RECT 0 44.22 67.315 44.54 ; 
            RECT 0 44.22 67.315 44.54 ; 
            RECT 66.535 44.7 94.66 45.02 ; 
            RECT 66.535 44.7 94.66 45.02 ; 
            RECT 67.455 45.18 76.36 45.5 ; 
            RECT 67.455 45.18 76.36 45.5 ; 
            RECT 65.615 45.66 95.12 45.98 ; 
            RECT 65.615 45.66 95.12 45.98 ; 
            RECT 2.955 46.14 75.44 46.46 ; 
            RECT 2.955 46.14 75.44 46.46 ; 
            RECT 92.96 46.62 93.28 46.94 ; 
            RECT 92.96 46.62 93.28 46.94 ; 
            RECT 64.695 47.1 94.2 47.42 ; 
            RECT 64.695 47.1 94.2 47.42 ; 
            RECT 64.235 47.58 93.74 47.9 ; 
            RECT 64.235 47.58 93.74 47.9 ; 
            RECT 0 4.95 0.32 5.27 ; 
            RECT 0 44.22 0.32 44.54 ; 
            RECT 14.21 31.12 14.53 31.44 ; 
            RECT 14.21 43.74 14.53 44.06 ; 
            RECT 23.36 46.14 23.68 46.46 ; 
            RECT 2.955 46.14 3.275 46.46 ; 
            RECT 25.62 46.14 25.94 46.46 ; 
            RECT 65.155 46.14 65.475 46.46 ; 
            RECT 66.075 43.74 66.395 44.06 ; 
            RECT 66.535 44.7 66.855 45.02 ; 
            RECT 66.995 44.22 67.315 44.54 ; 
            RECT 64.235 47.58 64.555 47.9 ; 
            RECT 65.615 45.66 65.935 45.98 ; 
            RECT 64.695 47.1 65.015 47.42 ; 
            RECT 67.455 45.18 67.775 45.5 ; 
            RECT 75.12 46.14 75.44 46.46 ; 
            RECT 75.58 47.58 75.9 47.9 ; 
            RECT 76.04 45.18 76.36 45.5 ; 
            RECT 92.96 46.62 93.28 46.94 ; 
            RECT 93.42 47.58 93.74 47.9 ; 
            RECT 94.34 44.7 94.66 45.02 ; 
            RECT 94.8 45.66 95.12 45.98 ; 
            RECT 93.88 47.1 94.2 47.42 ; 
            RECT 5.47 10.78 6.27 29.53 ; 
            RECT 12.17 10.78 12.97 29.53 ; 
            RECT 18.87 10.78 19.67 29.53 ; 
            RECT 13.97 19.63 14.77 30.645 ; 
            RECT 5.47 10.78 19.67 11.58 ; 
            RECT 13.97 30.645 14.77 31.915 ; 
            RECT 43.98 16.27 64.525 16.59 ; 
            RECT 29.33 16.75 65.445 17.07 ; 
            RECT 36.655 17.23 66.825 17.55 ; 
            RECT 34.51 17.71 66.365 18.03 ; 
            RECT 39.69 18.19 67.285 18.51 ; 
            RECT 29.33 18.91 65.445 19.23 ; 
            RECT 41.765 19.39 65.905 19.71 ; 
            RECT 29.725 23.555 64.985 23.875 ; 
            RECT 29.33 25.39 67.745 25.71 ; 
            RECT 30.12 25.87 66.825 26.19 ; 
            RECT 29.33 37.905 65.445 38.225 ; 
            RECT 34.475 38.385 65.905 38.705 ; 
            RECT 72.19 10.56 75.87 10.88 ; 
            RECT 72.98 11.04 76.79 11.36 ; 
            RECT 71.795 14.375 75.87 14.695 ; 
            RECT 72.585 14.855 76.79 15.175 ; 
            RECT 73.375 15.335 76.33 15.655 ; 
            RECT 71.78 15.815 75.41 16.135 ; 
            RECT 80.895 16.325 93.25 16.645 ; 
            RECT 83.475 16.805 93.71 17.125 ; 
            RECT 86.055 17.285 94.63 17.605 ; 
            RECT 88.635 17.765 95.09 18.085 ; 
            RECT 80.895 18.485 93.25 18.805 ; 
            RECT 85.41 18.965 93.71 19.285 ; 
            RECT 86.055 19.445 94.63 19.765 ; 
            RECT 83.475 19.925 95.09 20.245 ; 
            RECT 81.29 26.09 94.17 26.41 ; 
            RECT 81.685 27.925 93.25 28.245 ; 
            RECT 80.895 28.405 93.71 28.725 ; 
            RECT 80.895 40.44 93.25 40.76 ; 
            RECT 86.04 40.92 93.71 41.24 ; 
    END 
END bias_core 
END LIBRARY 

