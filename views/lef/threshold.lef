# threshold, written by forge from the same description as its GDS and LEF, with the subcircuits it instances; rebuilt by make views
VERSION 5.8 ; 
MACRO threshold
    CLASS BLOCK  ;
    FOREIGN threshold  ;
    ORIGIN 0 0 ;
    SIZE 144.955 BY 97.045 ;
    PIN VTH 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 94.325 142.385 94.645 ; 
        END 
    END VTH 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met2 ;
                RECT 1 94.805 141.925 95.125 ; 
        END 
    END VSS 
    PIN IDIV 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 87.46 95.285 87.78 95.605 ; 
        END 
    END IDIV 
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 117.945 95.765 118.265 96.085 ; 
        END 
    END NBIAS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 88.38 96.245 134.695 96.565 ; 
        END 
    END VDD 
    OBS 
        LAYER li1 ;
            RECT 4.175 8.295 6.335 8.645 ; 
            RECT 141.78 8.295 143.94 8.645 ; 
            RECT 4.175 7.735 6.335 8.085 ; 
            RECT 141.78 7.735 143.94 8.085 ; 
            RECT 4.175 7.175 6.335 7.525 ; 
            RECT 141.78 7.175 143.94 7.525 ; 
            RECT 4.175 6.615 6.335 6.965 ; 
            RECT 141.78 6.615 143.94 6.965 ; 
            RECT 4.175 6.055 6.335 6.405 ; 
            RECT 141.78 6.055 143.94 6.405 ; 
            RECT 4.175 5.495 6.335 5.845 ; 
            RECT 141.78 5.495 143.94 5.845 ; 
            RECT 4.175 4.935 6.335 5.285 ; 
            RECT 141.78 4.935 143.94 5.285 ; 
            RECT 4.175 4.375 6.335 4.725 ; 
            RECT 141.78 4.375 143.94 4.725 ; 
            RECT 4.175 3.815 6.335 4.165 ; 
            RECT 141.78 3.815 143.94 4.165 ; 
            RECT 4.175 3.255 6.335 3.605 ; 
            RECT 141.78 3.255 143.94 3.605 ; 
            RECT 4.175 2.695 6.335 3.045 ; 
            RECT 141.78 2.695 143.94 3.045 ; 
            RECT 4.175 2.135 6.335 2.485 ; 
            RECT 141.78 2.135 143.94 2.485 ; 
            RECT 4.175 1.575 6.335 1.925 ; 
            RECT 141.78 1.575 143.94 1.925 ; 
            RECT 4.175 1.015 6.335 1.365 ; 
            RECT 141.78 1.015 143.94 1.365 ; 
            RECT 3.285 0.125 3.695 9.535 ; 
            RECT 144.42 0.125 144.83 9.535 ; 
            RECT 3.695 9.125 144.42 9.535 ; 
            RECT 3.695 0.125 144.42 0.535 ; 
            RECT 4.31 13.865 4.48 15.895 ; 
            RECT 20.6 13.865 20.77 15.895 ; 
            RECT 36.89 13.865 37.06 15.895 ; 
            RECT 53.18 13.865 53.35 15.895 ; 
            RECT 69.47 13.865 69.64 15.895 ; 
            RECT 85.76 13.865 85.93 15.895 ; 
            RECT 44.955 16.035 45.285 16.365 ; 
            RECT 4.31 21.155 4.48 23.185 ; 
            RECT 20.6 21.155 20.77 23.185 ; 
            RECT 36.89 21.155 37.06 23.185 ; 
            RECT 53.18 21.155 53.35 23.185 ; 
            RECT 69.47 21.155 69.64 23.185 ; 
            RECT 85.76 21.155 85.93 23.185 ; 
            RECT 44.955 20.685 45.285 21.015 ; 
            RECT 4.31 24.115 4.48 26.145 ; 
            RECT 20.6 24.115 20.77 26.145 ; 
            RECT 36.89 24.115 37.06 26.145 ; 
            RECT 53.18 24.115 53.35 26.145 ; 
            RECT 69.47 24.115 69.64 26.145 ; 
            RECT 85.76 24.115 85.93 26.145 ; 
            RECT 44.955 26.285 45.285 26.615 ; 
            RECT 4.31 34.285 4.48 36.315 ; 
            RECT 20.6 34.285 20.77 36.315 ; 
            RECT 36.89 34.285 37.06 36.315 ; 
            RECT 53.18 34.285 53.35 36.315 ; 
            RECT 69.47 34.285 69.64 36.315 ; 
            RECT 85.76 34.285 85.93 36.315 ; 
            RECT 44.955 33.815 45.285 34.145 ; 
            RECT 4.31 37.245 4.48 39.275 ; 
            RECT 20.6 37.245 20.77 39.275 ; 
            RECT 36.89 37.245 37.06 39.275 ; 
            RECT 53.18 37.245 53.35 39.275 ; 
            RECT 69.47 37.245 69.64 39.275 ; 
            RECT 85.76 37.245 85.93 39.275 ; 
            RECT 44.955 39.415 45.285 39.745 ; 
            RECT 4.31 46.935 4.48 48.965 ; 
            RECT 20.6 46.935 20.77 48.965 ; 
            RECT 36.89 46.935 37.06 48.965 ; 
            RECT 53.18 46.935 53.35 48.965 ; 
            RECT 69.47 46.935 69.64 48.965 ; 
            RECT 85.76 46.935 85.93 48.965 ; 
            RECT 44.955 46.465 45.285 46.795 ; 
            RECT 4.31 49.895 4.48 51.925 ; 
            RECT 20.6 49.895 20.77 51.925 ; 
            RECT 36.89 49.895 37.06 51.925 ; 
            RECT 53.18 49.895 53.35 51.925 ; 
            RECT 69.47 49.895 69.64 51.925 ; 
            RECT 85.76 49.895 85.93 51.925 ; 
            RECT 44.955 52.065 45.285 52.395 ; 
            RECT 4.31 59.585 4.48 61.615 ; 
            RECT 20.6 59.585 20.77 61.615 ; 
            RECT 36.89 59.585 37.06 61.615 ; 
            RECT 53.18 59.585 53.35 61.615 ; 
            RECT 69.47 59.585 69.64 61.615 ; 
            RECT 85.76 59.585 85.93 61.615 ; 
            RECT 44.955 59.115 45.285 59.445 ; 
            RECT 4.31 62.545 4.48 64.575 ; 
            RECT 20.6 62.545 20.77 64.575 ; 
            RECT 36.89 62.545 37.06 64.575 ; 
            RECT 53.18 62.545 53.35 64.575 ; 
            RECT 69.47 62.545 69.64 64.575 ; 
            RECT 85.76 62.545 85.93 64.575 ; 
            RECT 44.955 64.715 45.285 65.045 ; 
            RECT 4.31 72.715 4.48 74.745 ; 
            RECT 20.6 72.715 20.77 74.745 ; 
            RECT 36.89 72.715 37.06 74.745 ; 
            RECT 53.18 72.715 53.35 74.745 ; 
            RECT 69.47 72.715 69.64 74.745 ; 
            RECT 85.76 72.715 85.93 74.745 ; 
            RECT 44.955 72.245 45.285 72.575 ; 
            RECT 4.31 75.675 4.48 77.705 ; 
            RECT 20.6 75.675 20.77 77.705 ; 
            RECT 36.89 75.675 37.06 77.705 ; 
            RECT 53.18 75.675 53.35 77.705 ; 
            RECT 69.47 75.675 69.64 77.705 ; 
            RECT 85.76 75.675 85.93 77.705 ; 
            RECT 44.955 77.845 45.285 78.175 ; 
            RECT 4.31 85.845 4.48 87.875 ; 
            RECT 20.6 85.845 20.77 87.875 ; 
            RECT 36.89 85.845 37.06 87.875 ; 
            RECT 53.18 85.845 53.35 87.875 ; 
            RECT 69.47 85.845 69.64 87.875 ; 
            RECT 85.76 85.845 85.93 87.875 ; 
            RECT 44.955 85.375 45.285 85.705 ; 
            RECT 4.31 88.805 4.48 90.835 ; 
            RECT 20.6 88.805 20.77 90.835 ; 
            RECT 36.89 88.805 37.06 90.835 ; 
            RECT 53.18 88.805 53.35 90.835 ; 
            RECT 69.47 88.805 69.64 90.835 ; 
            RECT 85.76 88.805 85.93 90.835 ; 
            RECT 44.955 90.975 45.285 91.305 ; 
            RECT 3.75 23.445 86.49 23.855 ; 
            RECT 3.75 36.575 86.49 36.985 ; 
            RECT 3.75 49.225 86.49 49.635 ; 
            RECT 3.75 61.875 86.49 62.285 ; 
            RECT 3.75 75.005 86.49 75.415 ; 
            RECT 3.75 88.135 86.49 88.545 ; 
            RECT 3.34 12.84 86.9 13.25 ; 
            RECT 3.34 91.985 86.9 92.395 ; 
            RECT 3.34 13.25 3.75 91.985 ; 
            RECT 86.49 13.25 86.9 91.985 ; 
            RECT 98.745 13.9 98.915 23.75 ; 
            RECT 109.035 13.9 109.205 23.75 ; 
            RECT 119.325 13.9 119.495 23.75 ; 
            RECT 129.615 13.9 129.785 23.75 ; 
            RECT 139.905 13.9 140.075 23.75 ; 
            RECT 114.1 23.98 114.43 24.31 ; 
            RECT 98.745 27.27 98.915 37.12 ; 
            RECT 109.035 27.27 109.205 37.12 ; 
            RECT 119.325 27.27 119.495 37.12 ; 
            RECT 129.615 27.27 129.785 37.12 ; 
            RECT 139.905 27.27 140.075 37.12 ; 
            RECT 114.1 26.71 114.43 27.04 ; 
            RECT 98.745 38.23 98.915 48.08 ; 
            RECT 109.035 38.23 109.205 48.08 ; 
            RECT 119.325 38.23 119.495 48.08 ; 
            RECT 129.615 38.23 129.785 48.08 ; 
            RECT 139.905 38.23 140.075 48.08 ; 
            RECT 114.1 48.31 114.43 48.64 ; 
            RECT 98.185 37.47 140.635 37.88 ; 
            RECT 97.775 12.785 141.045 13.195 ; 
            RECT 97.775 49.32 141.045 49.73 ; 
            RECT 97.775 13.195 98.185 49.32 ; 
            RECT 140.635 13.195 141.045 49.32 ; 
            RECT 98.745 55.99 98.915 58.02 ; 
            RECT 107.035 55.99 107.205 58.02 ; 
            RECT 115.325 55.99 115.495 58.02 ; 
            RECT 102.81 58.16 103.14 58.49 ; 
            RECT 97.775 54.965 116.465 55.375 ; 
            RECT 97.775 60.13 116.465 60.54 ; 
            RECT 97.775 55.375 98.185 60.13 ; 
            RECT 116.055 55.375 116.465 60.13 ; 
            RECT 122.385 56.135 122.555 65.985 ; 
            RECT 132.675 56.135 132.845 65.985 ; 
            RECT 127.45 66.215 127.78 66.545 ; 
            RECT 121.415 55.02 133.815 55.43 ; 
            RECT 121.415 67.705 133.815 68.115 ; 
            RECT 121.415 55.43 121.825 67.705 ; 
            RECT 133.405 55.43 133.815 67.705 ; 
        LAYER met1 ;
            RECT 5.095 7.19 5.415 7.51 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 0 7.19 0.32 7.51 ; 
            RECT 0 94.325 0.32 94.645 ; 
            RECT 0.03 7.19 0.29 94.645 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 94.805 1.32 95.125 ; 
            RECT 1.03 2.15 1.29 95.125 ; 
            RECT 95.99 94.805 96.31 95.125 ; 
            RECT 96.02 9.15 96.28 95.125 ; 
            RECT 88.38 96.245 88.7 96.565 ; 
            RECT 88.41 93.365 88.67 96.565 ; 
            RECT 88.84 96.725 89.16 97.045 ; 
            RECT 88.87 93.365 89.13 97.045 ; 
            RECT 87.92 94.325 88.24 94.645 ; 
            RECT 87.95 93.365 88.21 94.645 ; 
            RECT 87.46 95.285 87.78 95.605 ; 
            RECT 87.49 93.365 87.75 95.605 ; 
            RECT 141.605 94.805 141.925 95.125 ; 
            RECT 141.635 51.18 141.895 95.125 ; 
            RECT 142.065 94.325 142.385 94.645 ; 
            RECT 142.095 51.18 142.355 94.645 ; 
            RECT 117.025 94.805 117.345 95.125 ; 
            RECT 117.055 61.51 117.315 95.125 ; 
            RECT 117.485 96.725 117.805 97.045 ; 
            RECT 117.515 61.51 117.775 97.045 ; 
            RECT 117.945 95.765 118.265 96.085 ; 
            RECT 117.975 61.51 118.235 96.085 ; 
            RECT 134.375 96.245 134.695 96.565 ; 
            RECT 134.405 69.085 134.665 96.565 ; 
            RECT 134.835 96.725 135.155 97.045 ; 
            RECT 134.865 69.085 135.125 97.045 ; 
            RECT 4.21 8.355 6.3 8.585 ; 
            RECT 141.815 8.355 143.905 8.585 ; 
            RECT 4.21 7.795 6.3 8.025 ; 
            RECT 141.815 7.795 143.905 8.025 ; 
            RECT 4.21 7.235 6.3 7.465 ; 
            RECT 141.815 7.235 143.905 7.465 ; 
            RECT 4.21 6.675 6.3 6.905 ; 
            RECT 141.815 6.675 143.905 6.905 ; 
            RECT 4.21 6.115 6.3 6.345 ; 
            RECT 141.815 6.115 143.905 6.345 ; 
            RECT 4.21 5.555 6.3 5.785 ; 
            RECT 141.815 5.555 143.905 5.785 ; 
            RECT 4.21 4.995 6.3 5.225 ; 
            RECT 141.815 4.995 143.905 5.225 ; 
            RECT 4.21 4.435 6.3 4.665 ; 
            RECT 141.815 4.435 143.905 4.665 ; 
            RECT 4.21 3.875 6.3 4.105 ; 
            RECT 141.815 3.875 143.905 4.105 ; 
            RECT 4.21 3.315 6.3 3.545 ; 
            RECT 141.815 3.315 143.905 3.545 ; 
            RECT 4.21 2.755 6.3 2.985 ; 
            RECT 141.815 2.755 143.905 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 141.815 2.195 143.905 2.425 ; 
            RECT 4.21 1.635 6.3 1.865 ; 
            RECT 141.815 1.635 143.905 1.865 ; 
            RECT 4.21 1.075 6.3 1.305 ; 
            RECT 141.815 1.075 143.905 1.305 ; 
            RECT 3.285 0.125 3.695 9.535 ; 
            RECT 144.42 0.125 144.83 9.535 ; 
            RECT 3.695 9.125 144.42 9.535 ; 
            RECT 3.695 0.125 144.42 0.535 ; 
            RECT 4.21 7.795 6.3 9.535 ; 
            RECT 141.815 7.795 143.905 9.535 ; 
            RECT 4.21 0.125 6.3 1.865 ; 
            RECT 141.815 0.125 143.905 1.865 ; 
            RECT 4.21 7.235 6.3 7.465 ; 
            RECT 141.815 6.675 143.905 7.465 ; 
            RECT 4.21 6.115 6.3 6.905 ; 
            RECT 141.815 5.555 143.905 6.345 ; 
            RECT 4.21 4.995 6.3 5.785 ; 
            RECT 141.815 4.435 143.905 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 141.815 3.315 143.905 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 141.815 2.195 143.905 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 4.21 7.235 6.3 7.465 ; 
            RECT 141.815 6.675 143.905 7.465 ; 
            RECT 4.21 6.115 6.3 6.905 ; 
            RECT 141.815 5.555 143.905 6.345 ; 
            RECT 4.21 4.995 6.3 5.785 ; 
            RECT 141.815 4.435 143.905 5.225 ; 
            RECT 4.21 3.875 6.3 4.665 ; 
            RECT 141.815 3.315 143.905 4.105 ; 
            RECT 4.21 2.755 6.3 3.545 ; 
            RECT 141.815 2.195 143.905 2.985 ; 
            RECT 4.21 2.195 6.3 2.425 ; 
            RECT 3.285 0.125 3.695 9.535 ; 
            RECT 4.265 13.835 4.525 15.925 ; 
            RECT 20.555 13.835 20.815 15.925 ; 
            RECT 36.845 13.835 37.105 15.925 ; 
            RECT 53.135 13.835 53.395 15.925 ; 
            RECT 69.425 13.835 69.685 15.925 ; 
            RECT 85.715 13.835 85.975 15.925 ; 
            RECT 44.99 16.055 45.25 16.345 ; 
            RECT 4.265 13.835 4.525 16.885 ; 
            RECT 20.555 13.835 20.815 16.885 ; 
            RECT 36.845 13.835 37.105 16.885 ; 
            RECT 53.135 13.835 53.395 16.885 ; 
            RECT 69.425 13.835 69.685 16.885 ; 
            RECT 85.715 13.835 85.975 16.885 ; 
            RECT 44.99 16.055 45.25 16.885 ; 
            RECT 4.265 21.125 4.525 23.215 ; 
            RECT 20.555 21.125 20.815 23.215 ; 
            RECT 36.845 21.125 37.105 23.215 ; 
            RECT 53.135 21.125 53.395 23.215 ; 
            RECT 69.425 21.125 69.685 23.215 ; 
            RECT 85.715 21.125 85.975 23.215 ; 
            RECT 44.99 20.705 45.25 20.995 ; 
            RECT 4.265 17.285 4.525 23.215 ; 
            RECT 20.555 18.245 20.815 23.215 ; 
            RECT 36.845 18.725 37.105 23.215 ; 
            RECT 53.135 19.205 53.395 23.215 ; 
            RECT 69.425 19.685 69.685 23.215 ; 
            RECT 85.715 20.165 85.975 23.215 ; 
            RECT 44.99 17.765 45.25 20.995 ; 
            RECT 4.265 24.085 4.525 26.175 ; 
            RECT 20.555 24.085 20.815 26.175 ; 
            RECT 36.845 24.085 37.105 26.175 ; 
            RECT 53.135 24.085 53.395 26.175 ; 
            RECT 69.425 24.085 69.685 26.175 ; 
            RECT 85.715 24.085 85.975 26.175 ; 
            RECT 44.99 26.305 45.25 26.595 ; 
            RECT 4.265 24.085 4.525 27.135 ; 
            RECT 20.555 24.085 20.815 28.095 ; 
            RECT 36.845 24.085 37.105 28.575 ; 
            RECT 53.135 24.085 53.395 29.055 ; 
            RECT 69.425 24.085 69.685 29.535 ; 
            RECT 85.715 24.085 85.975 30.015 ; 
            RECT 44.99 26.305 45.25 27.615 ; 
            RECT 4.265 34.255 4.525 36.345 ; 
            RECT 20.555 34.255 20.815 36.345 ; 
            RECT 36.845 34.255 37.105 36.345 ; 
            RECT 53.135 34.255 53.395 36.345 ; 
            RECT 69.425 34.255 69.685 36.345 ; 
            RECT 85.715 34.255 85.975 36.345 ; 
            RECT 44.99 33.835 45.25 34.125 ; 
            RECT 4.265 30.415 4.525 36.345 ; 
            RECT 20.555 31.375 20.815 36.345 ; 
            RECT 36.845 31.855 37.105 36.345 ; 
            RECT 53.135 32.335 53.395 36.345 ; 
            RECT 69.425 32.815 69.685 36.345 ; 
            RECT 85.715 33.295 85.975 36.345 ; 
            RECT 44.99 30.895 45.25 34.125 ; 
            RECT 4.265 37.215 4.525 39.305 ; 
            RECT 20.555 37.215 20.815 39.305 ; 
            RECT 36.845 37.215 37.105 39.305 ; 
            RECT 53.135 37.215 53.395 39.305 ; 
            RECT 69.425 37.215 69.685 39.305 ; 
            RECT 85.715 37.215 85.975 39.305 ; 
            RECT 44.99 39.435 45.25 39.725 ; 
            RECT 4.265 37.215 4.525 40.265 ; 
            RECT 20.555 37.215 20.815 41.225 ; 
            RECT 36.845 37.215 37.105 41.705 ; 
            RECT 53.135 37.215 53.395 42.185 ; 
            RECT 69.425 37.215 69.685 42.665 ; 
            RECT 85.715 37.215 85.975 43.145 ; 
            RECT 44.99 39.435 45.25 40.745 ; 
            RECT 4.265 46.905 4.525 48.995 ; 
            RECT 20.555 46.905 20.815 48.995 ; 
            RECT 36.845 46.905 37.105 48.995 ; 
            RECT 53.135 46.905 53.395 48.995 ; 
            RECT 69.425 46.905 69.685 48.995 ; 
            RECT 85.715 46.905 85.975 48.995 ; 
            RECT 44.99 46.485 45.25 46.775 ; 
            RECT 4.265 43.545 4.525 48.995 ; 
            RECT 20.555 44.505 20.815 48.995 ; 
            RECT 36.845 44.985 37.105 48.995 ; 
            RECT 53.135 45.465 53.395 48.995 ; 
            RECT 69.425 45.945 69.685 48.995 ; 
            RECT 85.715 44.025 85.975 48.995 ; 
            RECT 44.99 44.025 45.25 46.775 ; 
            RECT 4.265 49.865 4.525 51.955 ; 
            RECT 20.555 49.865 20.815 51.955 ; 
            RECT 36.845 49.865 37.105 51.955 ; 
            RECT 53.135 49.865 53.395 51.955 ; 
            RECT 69.425 49.865 69.685 51.955 ; 
            RECT 85.715 49.865 85.975 51.955 ; 
            RECT 44.99 52.085 45.25 52.375 ; 
            RECT 4.265 49.865 4.525 52.915 ; 
            RECT 20.555 49.865 20.815 54.355 ; 
            RECT 36.845 49.865 37.105 54.835 ; 
            RECT 53.135 49.865 53.395 55.315 ; 
            RECT 69.425 49.865 69.685 55.795 ; 
            RECT 85.715 49.865 85.975 53.875 ; 
            RECT 44.99 52.085 45.25 53.395 ; 
            RECT 4.265 59.555 4.525 61.645 ; 
            RECT 20.555 59.555 20.815 61.645 ; 
            RECT 36.845 59.555 37.105 61.645 ; 
            RECT 53.135 59.555 53.395 61.645 ; 
            RECT 69.425 59.555 69.685 61.645 ; 
            RECT 85.715 59.555 85.975 61.645 ; 
            RECT 44.99 59.135 45.25 59.425 ; 
            RECT 4.265 56.195 4.525 61.645 ; 
            RECT 20.555 57.155 20.815 61.645 ; 
            RECT 36.845 57.635 37.105 61.645 ; 
            RECT 53.135 58.115 53.395 61.645 ; 
            RECT 69.425 58.595 69.685 61.645 ; 
            RECT 85.715 56.675 85.975 61.645 ; 
            RECT 44.99 56.675 45.25 59.425 ; 
            RECT 4.265 62.515 4.525 64.605 ; 
            RECT 20.555 62.515 20.815 64.605 ; 
            RECT 36.845 62.515 37.105 64.605 ; 
            RECT 53.135 62.515 53.395 64.605 ; 
            RECT 69.425 62.515 69.685 64.605 ; 
            RECT 85.715 62.515 85.975 64.605 ; 
            RECT 44.99 64.735 45.25 65.025 ; 
            RECT 4.265 62.515 4.525 65.565 ; 
            RECT 20.555 62.515 20.815 66.525 ; 
            RECT 36.845 62.515 37.105 67.005 ; 
            RECT 53.135 62.515 53.395 67.485 ; 
            RECT 69.425 62.515 69.685 67.965 ; 
            RECT 85.715 62.515 85.975 68.445 ; 
            RECT 44.99 64.735 45.25 66.045 ; 
            RECT 4.265 72.685 4.525 74.775 ; 
            RECT 20.555 72.685 20.815 74.775 ; 
            RECT 36.845 72.685 37.105 74.775 ; 
            RECT 53.135 72.685 53.395 74.775 ; 
            RECT 69.425 72.685 69.685 74.775 ; 
            RECT 85.715 72.685 85.975 74.775 ; 
            RECT 44.99 72.265 45.25 72.555 ; 
            RECT 4.265 68.845 4.525 74.775 ; 
            RECT 20.555 69.805 20.815 74.775 ; 
            RECT 36.845 70.285 37.105 74.775 ; 
            RECT 53.135 70.765 53.395 74.775 ; 
            RECT 69.425 71.245 69.685 74.775 ; 
            RECT 85.715 71.725 85.975 74.775 ; 
            RECT 44.99 69.325 45.25 72.555 ; 
            RECT 4.265 75.645 4.525 77.735 ; 
            RECT 20.555 75.645 20.815 77.735 ; 
            RECT 36.845 75.645 37.105 77.735 ; 
            RECT 53.135 75.645 53.395 77.735 ; 
            RECT 69.425 75.645 69.685 77.735 ; 
            RECT 85.715 75.645 85.975 77.735 ; 
            RECT 44.99 77.865 45.25 78.155 ; 
            RECT 4.265 75.645 4.525 78.695 ; 
            RECT 20.555 75.645 20.815 79.655 ; 
            RECT 36.845 75.645 37.105 80.135 ; 
            RECT 53.135 75.645 53.395 80.615 ; 
            RECT 69.425 75.645 69.685 81.095 ; 
            RECT 85.715 75.645 85.975 81.575 ; 
            RECT 44.99 77.865 45.25 79.175 ; 
            RECT 4.265 85.815 4.525 87.905 ; 
            RECT 20.555 85.815 20.815 87.905 ; 
            RECT 36.845 85.815 37.105 87.905 ; 
            RECT 53.135 85.815 53.395 87.905 ; 
            RECT 69.425 85.815 69.685 87.905 ; 
            RECT 85.715 85.815 85.975 87.905 ; 
            RECT 44.99 85.395 45.25 85.685 ; 
            RECT 4.265 81.975 4.525 87.905 ; 
            RECT 20.555 82.935 20.815 87.905 ; 
            RECT 36.845 83.415 37.105 87.905 ; 
            RECT 53.135 83.895 53.395 87.905 ; 
            RECT 69.425 84.375 69.685 87.905 ; 
            RECT 85.715 84.855 85.975 87.905 ; 
            RECT 44.99 82.455 45.25 85.685 ; 
            RECT 4.265 88.775 4.525 90.865 ; 
            RECT 20.555 88.775 20.815 90.865 ; 
            RECT 36.845 88.775 37.105 90.865 ; 
            RECT 53.135 88.775 53.395 90.865 ; 
            RECT 69.425 88.775 69.685 90.865 ; 
            RECT 85.715 88.775 85.975 90.865 ; 
            RECT 44.99 90.995 45.25 91.285 ; 
            RECT 4.265 88.775 4.525 91.825 ; 
            RECT 20.555 88.775 20.815 91.825 ; 
            RECT 36.845 88.775 37.105 91.825 ; 
            RECT 53.135 88.775 53.395 91.825 ; 
            RECT 69.425 88.775 69.685 91.825 ; 
            RECT 85.715 88.775 85.975 91.825 ; 
            RECT 44.99 90.995 45.25 91.825 ; 
            RECT 87.49 53.415 87.75 94.025 ; 
            RECT 87.95 20.025 88.21 94.025 ; 
            RECT 88.41 16.425 88.67 94.025 ; 
            RECT 88.87 17.625 89.13 94.025 ; 
            RECT 89.33 18.105 89.59 83.395 ; 
            RECT 89.79 18.585 90.05 83.875 ; 
            RECT 90.25 19.065 90.51 84.355 ; 
            RECT 90.71 19.545 90.97 84.835 ; 
            RECT 91.17 44.365 91.43 57.615 ; 
            RECT 91.63 44.845 91.89 58.095 ; 
            RECT 92.09 45.325 92.35 58.575 ; 
            RECT 92.55 45.805 92.81 59.055 ; 
            RECT 93.01 53.895 93.27 54.495 ; 
            RECT 93.47 54.375 93.73 54.975 ; 
            RECT 93.93 54.855 94.19 55.455 ; 
            RECT 94.39 55.335 94.65 55.935 ; 
            RECT 86.535 16.565 86.855 16.885 ; 
            RECT 86.535 17.285 86.855 17.605 ; 
            RECT 86.535 26.815 86.855 27.135 ; 
            RECT 86.535 30.415 86.855 30.735 ; 
            RECT 86.535 39.945 86.855 40.265 ; 
            RECT 86.535 43.545 86.855 43.865 ; 
            RECT 86.535 52.595 86.855 52.915 ; 
            RECT 86.535 56.195 86.855 56.515 ; 
            RECT 86.535 65.245 86.855 65.565 ; 
            RECT 86.535 68.845 86.855 69.165 ; 
            RECT 86.535 78.375 86.855 78.695 ; 
            RECT 86.535 81.975 86.855 82.295 ; 
            RECT 86.535 91.505 86.855 91.825 ; 
            RECT 87.49 93.025 87.75 94.025 ; 
            RECT 87.95 93.025 88.21 94.025 ; 
            RECT 88.41 93.025 88.67 94.025 ; 
            RECT 88.87 93.025 89.13 94.025 ; 
            RECT 98.7 14 98.96 23.65 ; 
            RECT 108.99 14 109.25 23.65 ; 
            RECT 119.28 14 119.54 23.65 ; 
            RECT 129.57 14 129.83 23.65 ; 
            RECT 139.86 14 140.12 23.65 ; 
            RECT 114.135 24 114.395 24.29 ; 
            RECT 98.7 14 98.96 24.83 ; 
            RECT 108.99 14 109.25 24.83 ; 
            RECT 119.28 14 119.54 24.83 ; 
            RECT 129.57 14 129.83 24.83 ; 
            RECT 139.86 14 140.12 24.83 ; 
            RECT 114.135 24 114.395 25.31 ; 
            RECT 98.7 27.37 98.96 37.02 ; 
            RECT 108.99 27.37 109.25 37.02 ; 
            RECT 119.28 27.37 119.54 37.02 ; 
            RECT 129.57 27.37 129.83 37.02 ; 
            RECT 139.86 27.37 140.12 37.02 ; 
            RECT 114.135 26.73 114.395 27.02 ; 
            RECT 98.7 25.71 98.96 37.02 ; 
            RECT 108.99 25.71 109.25 37.02 ; 
            RECT 119.28 25.71 119.54 37.02 ; 
            RECT 129.57 25.71 129.83 37.02 ; 
            RECT 139.86 25.71 140.12 37.02 ; 
            RECT 114.135 26.19 114.395 27.02 ; 
            RECT 98.7 38.33 98.96 47.98 ; 
            RECT 108.99 38.33 109.25 47.98 ; 
            RECT 119.28 38.33 119.54 47.98 ; 
            RECT 129.57 38.33 129.83 47.98 ; 
            RECT 139.86 38.33 140.12 47.98 ; 
            RECT 114.135 48.33 114.395 48.62 ; 
            RECT 98.7 38.33 98.96 49.16 ; 
            RECT 108.99 38.33 109.25 49.16 ; 
            RECT 119.28 38.33 119.54 49.16 ; 
            RECT 129.57 38.33 129.83 49.16 ; 
            RECT 139.86 38.33 140.12 49.16 ; 
            RECT 114.135 48.33 114.395 49.64 ; 
            RECT 141.635 24.37 141.895 51.84 ; 
            RECT 142.095 24.85 142.355 51.84 ; 
            RECT 140.68 24.51 141 24.83 ; 
            RECT 140.68 25.71 141 26.03 ; 
            RECT 140.68 48.84 141 49.16 ; 
            RECT 141.635 50.84 141.895 51.84 ; 
            RECT 142.095 50.84 142.355 51.84 ; 
            RECT 98.7 55.96 98.96 58.05 ; 
            RECT 106.99 55.96 107.25 58.05 ; 
            RECT 115.28 55.96 115.54 58.05 ; 
            RECT 102.845 58.18 103.105 58.47 ; 
            RECT 98.7 55.96 98.96 59.97 ; 
            RECT 106.99 55.96 107.25 59.49 ; 
            RECT 115.28 55.96 115.54 59.97 ; 
            RECT 102.845 58.18 103.105 59.01 ; 
            RECT 117.055 59.51 117.315 62.17 ; 
            RECT 117.515 59.03 117.775 62.17 ; 
            RECT 117.975 58.55 118.235 62.17 ; 
            RECT 116.1 59.65 116.42 59.97 ; 
            RECT 117.055 61.17 117.315 62.17 ; 
            RECT 117.515 61.17 117.775 62.17 ; 
            RECT 117.975 61.17 118.235 62.17 ; 
            RECT 122.34 56.235 122.6 65.885 ; 
            RECT 132.63 56.235 132.89 65.885 ; 
            RECT 127.485 66.235 127.745 66.525 ; 
            RECT 122.34 56.235 122.6 67.545 ; 
            RECT 132.63 56.235 132.89 67.545 ; 
            RECT 127.485 66.235 127.745 67.065 ; 
            RECT 134.405 67.085 134.665 69.745 ; 
            RECT 134.865 66.605 135.125 69.745 ; 
            RECT 133.45 67.225 133.77 67.545 ; 
            RECT 134.405 68.745 134.665 69.745 ; 
            RECT 134.865 68.745 135.125 69.745 ; 
        LAYER met2 ;
            RECT 5.095 7.19 5.415 7.51 ; 
            RECT 0.16 7.19 5.255 7.51 ; 
            RECT 5.095 2.15 5.415 2.47 ; 
            RECT 1.16 2.15 5.255 2.47 ; 
            RECT 0 94.325 142.385 94.645 ; 
            RECT 0 94.325 142.385 94.645 ; 
            RECT 1 94.805 141.925 95.125 ; 
            RECT 1 94.805 141.925 95.125 ; 
            RECT 87.46 95.285 87.78 95.605 ; 
            RECT 87.46 95.285 87.78 95.605 ; 
            RECT 117.945 95.765 118.265 96.085 ; 
            RECT 117.945 95.765 118.265 96.085 ; 
            RECT 88.38 96.245 134.695 96.565 ; 
            RECT 88.38 96.245 134.695 96.565 ; 
            RECT 88.84 96.725 135.155 97.045 ; 
            RECT 88.84 96.725 135.155 97.045 ; 
            RECT 0 7.19 0.32 7.51 ; 
            RECT 0 94.325 0.32 94.645 ; 
            RECT 1 2.15 1.32 2.47 ; 
            RECT 1 94.805 1.32 95.125 ; 
            RECT 95.99 94.805 96.31 95.125 ; 
            RECT 88.38 96.245 88.7 96.565 ; 
            RECT 88.84 96.725 89.16 97.045 ; 
            RECT 87.92 94.325 88.24 94.645 ; 
            RECT 87.46 95.285 87.78 95.605 ; 
            RECT 141.605 94.805 141.925 95.125 ; 
            RECT 142.065 94.325 142.385 94.645 ; 
            RECT 117.025 94.805 117.345 95.125 ; 
            RECT 117.485 96.725 117.805 97.045 ; 
            RECT 117.945 95.765 118.265 96.085 ; 
            RECT 134.375 96.245 134.695 96.565 ; 
            RECT 134.835 96.725 135.155 97.045 ; 
            RECT 4.265 16.565 88.67 16.885 ; 
            RECT 4.265 17.285 88.67 17.605 ; 
            RECT 44.99 17.765 89.13 18.085 ; 
            RECT 20.555 18.245 89.59 18.565 ; 
            RECT 36.845 18.725 90.05 19.045 ; 
            RECT 53.135 19.205 90.51 19.525 ; 
            RECT 69.425 19.685 90.97 20.005 ; 
            RECT 85.715 20.165 88.21 20.485 ; 
            RECT 4.265 26.815 88.67 27.135 ; 
            RECT 44.99 27.295 89.13 27.615 ; 
            RECT 20.555 27.775 89.59 28.095 ; 
            RECT 36.845 28.255 90.05 28.575 ; 
            RECT 53.135 28.735 90.51 29.055 ; 
            RECT 69.425 29.215 90.97 29.535 ; 
            RECT 85.715 29.695 88.21 30.015 ; 
            RECT 4.265 30.415 88.67 30.735 ; 
            RECT 44.99 30.895 89.13 31.215 ; 
            RECT 20.555 31.375 89.59 31.695 ; 
            RECT 36.845 31.855 90.05 32.175 ; 
            RECT 53.135 32.335 90.51 32.655 ; 
            RECT 69.425 32.815 90.97 33.135 ; 
            RECT 85.715 33.295 88.21 33.615 ; 
            RECT 4.265 39.945 88.67 40.265 ; 
            RECT 44.99 40.425 89.13 40.745 ; 
            RECT 20.555 40.905 89.59 41.225 ; 
            RECT 36.845 41.385 90.05 41.705 ; 
            RECT 53.135 41.865 90.51 42.185 ; 
            RECT 69.425 42.345 90.97 42.665 ; 
            RECT 85.715 42.825 88.21 43.145 ; 
            RECT 4.265 43.545 88.67 43.865 ; 
            RECT 44.99 44.025 89.13 44.345 ; 
            RECT 20.555 44.505 91.43 44.825 ; 
            RECT 36.845 44.985 91.89 45.305 ; 
            RECT 53.135 45.465 92.35 45.785 ; 
            RECT 69.425 45.945 92.81 46.265 ; 
            RECT 4.265 52.595 88.67 52.915 ; 
            RECT 44.99 53.075 89.13 53.395 ; 
            RECT 85.715 53.555 87.75 53.875 ; 
            RECT 20.555 54.035 93.27 54.355 ; 
            RECT 36.845 54.515 93.73 54.835 ; 
            RECT 53.135 54.995 94.19 55.315 ; 
            RECT 69.425 55.475 94.65 55.795 ; 
            RECT 4.265 56.195 88.67 56.515 ; 
            RECT 44.99 56.675 89.13 56.995 ; 
            RECT 20.555 57.155 91.43 57.475 ; 
            RECT 36.845 57.635 91.89 57.955 ; 
            RECT 53.135 58.115 92.35 58.435 ; 
            RECT 69.425 58.595 92.81 58.915 ; 
            RECT 4.265 65.245 88.67 65.565 ; 
            RECT 44.99 65.725 89.13 66.045 ; 
            RECT 20.555 66.205 89.59 66.525 ; 
            RECT 36.845 66.685 90.05 67.005 ; 
            RECT 53.135 67.165 90.51 67.485 ; 
            RECT 69.425 67.645 90.97 67.965 ; 
            RECT 85.715 68.125 88.21 68.445 ; 
            RECT 4.265 68.845 88.67 69.165 ; 
            RECT 44.99 69.325 89.13 69.645 ; 
            RECT 20.555 69.805 89.59 70.125 ; 
            RECT 36.845 70.285 90.05 70.605 ; 
            RECT 53.135 70.765 90.51 71.085 ; 
            RECT 69.425 71.245 90.97 71.565 ; 
            RECT 85.715 71.725 88.21 72.045 ; 
            RECT 4.265 78.375 88.67 78.695 ; 
            RECT 44.99 78.855 89.13 79.175 ; 
            RECT 20.555 79.335 89.59 79.655 ; 
            RECT 36.845 79.815 90.05 80.135 ; 
            RECT 53.135 80.295 90.51 80.615 ; 
            RECT 69.425 80.775 90.97 81.095 ; 
            RECT 85.715 81.255 88.21 81.575 ; 
            RECT 4.265 81.975 88.67 82.295 ; 
            RECT 44.99 82.455 89.13 82.775 ; 
            RECT 20.555 82.935 89.59 83.255 ; 
            RECT 36.845 83.415 90.05 83.735 ; 
            RECT 53.135 83.895 90.51 84.215 ; 
            RECT 69.425 84.375 90.97 84.695 ; 
            RECT 85.715 84.855 88.21 85.175 ; 
            RECT 4.265 91.505 88.67 91.825 ; 
            RECT 98.7 24.51 141.895 24.83 ; 
            RECT 114.135 24.99 142.355 25.31 ; 
            RECT 98.7 25.71 141.895 26.03 ; 
            RECT 114.135 26.19 142.355 26.51 ; 
            RECT 98.7 48.84 141.895 49.16 ; 
            RECT 114.135 49.32 142.355 49.64 ; 
            RECT 102.845 58.69 118.235 59.01 ; 
            RECT 106.99 59.17 117.775 59.49 ; 
            RECT 98.7 59.65 117.315 59.97 ; 
            RECT 127.485 66.745 135.125 67.065 ; 
            RECT 122.34 67.225 134.665 67.545 ; 
    END 
END threshold 
END LIBRARY 

