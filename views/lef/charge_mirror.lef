# charge_mirror, written by forge from the same description as its GDS and SPICE; rebuilt by make views
VERSION 5.8 ; 
MACRO charge_mirror
    CLASS BLOCK  ;
    FOREIGN charge_mirror  ;
    ORIGIN 0 0 ;
    SIZE 75.32 BY 72.535 ;
    PIN OUT32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 64.94 71.535 65.2 72.535 ; 
        END 
    END OUT32 
    PIN OUT16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 65.4 71.535 65.66 72.535 ; 
        END 
    END OUT16 
    PIN OUT8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 65.86 71.535 66.12 72.535 ; 
        END 
    END OUT8 
    PIN OUT4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 66.32 71.535 66.58 72.535 ; 
        END 
    END OUT4 
    PIN OUT2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 66.78 71.535 67.04 72.535 ; 
        END 
    END OUT2 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 67.24 71.535 67.5 72.535 ; 
        END 
    END OUT1 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 67.7 71.535 67.96 72.535 ; 
        END 
    END VSS 
    PIN VDDA 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 68.16 71.535 68.42 72.535 ; 
        END 
    END VDDA 
    PIN REF 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 68.62 71.535 68.88 72.535 ; 
        END 
    END REF 
    PIN VCAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 69.08 71.535 69.34 72.535 ; 
        END 
    END VCAS 
    PIN EN32 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 69.54 71.535 69.8 72.535 ; 
        END 
    END EN32 
    PIN EN16 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 70 71.535 70.26 72.535 ; 
        END 
    END EN16 
    PIN EN8 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 70.46 71.535 70.72 72.535 ; 
        END 
    END EN8 
    PIN EN4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 70.92 71.535 71.18 72.535 ; 
        END 
    END EN4 
    PIN EN2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 71.38 71.535 71.64 72.535 ; 
        END 
    END EN2 
    PIN EN1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 71.84 71.535 72.1 72.535 ; 
        END 
    END EN1 
    OBS 
        LAYER li1 ;
            RECT 1.15 1.365 1.32 4.075 ; 
            RECT 5.44 1.365 5.61 4.075 ; 
            RECT 9.73 1.365 9.9 4.075 ; 
            RECT 14.02 1.365 14.19 4.075 ; 
            RECT 18.31 1.365 18.48 4.075 ; 
            RECT 22.6 1.365 22.77 4.075 ; 
            RECT 26.89 1.365 27.06 4.075 ; 
            RECT 31.18 1.365 31.35 4.075 ; 
            RECT 35.47 1.365 35.64 4.075 ; 
            RECT 39.76 1.365 39.93 4.075 ; 
            RECT 44.05 1.365 44.22 4.075 ; 
            RECT 48.34 1.365 48.51 4.075 ; 
            RECT 52.63 1.365 52.8 4.075 ; 
            RECT 56.92 1.365 57.09 4.075 ; 
            RECT 61.21 1.365 61.38 4.075 ; 
            RECT 3.215 4.375 3.545 4.705 ; 
            RECT 28.955 4.375 29.285 4.705 ; 
            RECT 58.985 4.375 59.315 4.705 ; 
            RECT 1.15 11.095 1.32 13.805 ; 
            RECT 5.44 11.095 5.61 13.805 ; 
            RECT 9.73 11.095 9.9 13.805 ; 
            RECT 14.02 11.095 14.19 13.805 ; 
            RECT 18.31 11.095 18.48 13.805 ; 
            RECT 22.6 11.095 22.77 13.805 ; 
            RECT 26.89 11.095 27.06 13.805 ; 
            RECT 31.18 11.095 31.35 13.805 ; 
            RECT 35.47 11.095 35.64 13.805 ; 
            RECT 39.76 11.095 39.93 13.805 ; 
            RECT 44.05 11.095 44.22 13.805 ; 
            RECT 48.34 11.095 48.51 13.805 ; 
            RECT 52.63 11.095 52.8 13.805 ; 
            RECT 56.92 11.095 57.09 13.805 ; 
            RECT 61.21 11.095 61.38 13.805 ; 
            RECT 3.215 10.465 3.545 10.795 ; 
            RECT 28.955 10.465 29.285 10.795 ; 
            RECT 58.985 10.465 59.315 10.795 ; 
            RECT 1.15 15.055 1.32 17.765 ; 
            RECT 5.44 15.055 5.61 17.765 ; 
            RECT 9.73 15.055 9.9 17.765 ; 
            RECT 14.02 15.055 14.19 17.765 ; 
            RECT 18.31 15.055 18.48 17.765 ; 
            RECT 22.6 15.055 22.77 17.765 ; 
            RECT 26.89 15.055 27.06 17.765 ; 
            RECT 31.18 15.055 31.35 17.765 ; 
            RECT 35.47 15.055 35.64 17.765 ; 
            RECT 39.76 15.055 39.93 17.765 ; 
            RECT 44.05 15.055 44.22 17.765 ; 
            RECT 48.34 15.055 48.51 17.765 ; 
            RECT 52.63 15.055 52.8 17.765 ; 
            RECT 56.92 15.055 57.09 17.765 ; 
            RECT 61.21 15.055 61.38 17.765 ; 
            RECT 3.215 18.065 3.545 18.395 ; 
            RECT 28.955 18.065 29.285 18.395 ; 
            RECT 58.985 18.065 59.315 18.395 ; 
            RECT 1.15 25.745 1.32 28.455 ; 
            RECT 5.44 25.745 5.61 28.455 ; 
            RECT 9.73 25.745 9.9 28.455 ; 
            RECT 14.02 25.745 14.19 28.455 ; 
            RECT 18.31 25.745 18.48 28.455 ; 
            RECT 22.6 25.745 22.77 28.455 ; 
            RECT 26.89 25.745 27.06 28.455 ; 
            RECT 31.18 25.745 31.35 28.455 ; 
            RECT 35.47 25.745 35.64 28.455 ; 
            RECT 39.76 25.745 39.93 28.455 ; 
            RECT 44.05 25.745 44.22 28.455 ; 
            RECT 48.34 25.745 48.51 28.455 ; 
            RECT 52.63 25.745 52.8 28.455 ; 
            RECT 56.92 25.745 57.09 28.455 ; 
            RECT 61.21 25.745 61.38 28.455 ; 
            RECT 3.215 25.115 3.545 25.445 ; 
            RECT 28.955 25.115 29.285 25.445 ; 
            RECT 58.985 25.115 59.315 25.445 ; 
            RECT 1.15 29.705 1.32 32.415 ; 
            RECT 5.44 29.705 5.61 32.415 ; 
            RECT 9.73 29.705 9.9 32.415 ; 
            RECT 14.02 29.705 14.19 32.415 ; 
            RECT 18.31 29.705 18.48 32.415 ; 
            RECT 22.6 29.705 22.77 32.415 ; 
            RECT 26.89 29.705 27.06 32.415 ; 
            RECT 31.18 29.705 31.35 32.415 ; 
            RECT 35.47 29.705 35.64 32.415 ; 
            RECT 39.76 29.705 39.93 32.415 ; 
            RECT 44.05 29.705 44.22 32.415 ; 
            RECT 48.34 29.705 48.51 32.415 ; 
            RECT 52.63 29.705 52.8 32.415 ; 
            RECT 56.92 29.705 57.09 32.415 ; 
            RECT 61.21 29.705 61.38 32.415 ; 
            RECT 3.215 32.715 3.545 33.045 ; 
            RECT 20.375 32.715 20.705 33.045 ; 
            RECT 37.535 32.715 37.865 33.045 ; 
            RECT 46.115 32.715 46.445 33.045 ; 
            RECT 58.985 32.715 59.315 33.045 ; 
            RECT 1.15 40.395 1.32 43.105 ; 
            RECT 5.44 40.395 5.61 43.105 ; 
            RECT 9.73 40.395 9.9 43.105 ; 
            RECT 14.02 40.395 14.19 43.105 ; 
            RECT 18.31 40.395 18.48 43.105 ; 
            RECT 22.6 40.395 22.77 43.105 ; 
            RECT 26.89 40.395 27.06 43.105 ; 
            RECT 31.18 40.395 31.35 43.105 ; 
            RECT 35.47 40.395 35.64 43.105 ; 
            RECT 39.76 40.395 39.93 43.105 ; 
            RECT 44.05 40.395 44.22 43.105 ; 
            RECT 48.34 40.395 48.51 43.105 ; 
            RECT 52.63 40.395 52.8 43.105 ; 
            RECT 56.92 40.395 57.09 43.105 ; 
            RECT 61.21 40.395 61.38 43.105 ; 
            RECT 3.215 39.765 3.545 40.095 ; 
            RECT 28.955 39.765 29.285 40.095 ; 
            RECT 58.985 39.765 59.315 40.095 ; 
            RECT 1.15 44.355 1.32 47.065 ; 
            RECT 5.44 44.355 5.61 47.065 ; 
            RECT 9.73 44.355 9.9 47.065 ; 
            RECT 14.02 44.355 14.19 47.065 ; 
            RECT 18.31 44.355 18.48 47.065 ; 
            RECT 22.6 44.355 22.77 47.065 ; 
            RECT 26.89 44.355 27.06 47.065 ; 
            RECT 31.18 44.355 31.35 47.065 ; 
            RECT 35.47 44.355 35.64 47.065 ; 
            RECT 39.76 44.355 39.93 47.065 ; 
            RECT 44.05 44.355 44.22 47.065 ; 
            RECT 48.34 44.355 48.51 47.065 ; 
            RECT 52.63 44.355 52.8 47.065 ; 
            RECT 56.92 44.355 57.09 47.065 ; 
            RECT 61.21 44.355 61.38 47.065 ; 
            RECT 3.215 47.365 3.545 47.695 ; 
            RECT 28.955 47.365 29.285 47.695 ; 
            RECT 58.985 47.365 59.315 47.695 ; 
            RECT 1.15 54.085 1.32 56.795 ; 
            RECT 5.44 54.085 5.61 56.795 ; 
            RECT 9.73 54.085 9.9 56.795 ; 
            RECT 14.02 54.085 14.19 56.795 ; 
            RECT 18.31 54.085 18.48 56.795 ; 
            RECT 22.6 54.085 22.77 56.795 ; 
            RECT 26.89 54.085 27.06 56.795 ; 
            RECT 31.18 54.085 31.35 56.795 ; 
            RECT 35.47 54.085 35.64 56.795 ; 
            RECT 39.76 54.085 39.93 56.795 ; 
            RECT 44.05 54.085 44.22 56.795 ; 
            RECT 48.34 54.085 48.51 56.795 ; 
            RECT 52.63 54.085 52.8 56.795 ; 
            RECT 56.92 54.085 57.09 56.795 ; 
            RECT 61.21 54.085 61.38 56.795 ; 
            RECT 3.215 53.455 3.545 53.785 ; 
            RECT 28.955 53.455 29.285 53.785 ; 
            RECT 58.985 53.455 59.315 53.785 ; 
            RECT 1.15 62.07 1.32 62.4 ; 
            RECT 2.44 62.07 2.61 62.4 ; 
            RECT 3.73 62.07 3.9 62.4 ; 
            RECT 5.02 62.07 5.19 62.4 ; 
            RECT 6.31 62.07 6.48 62.4 ; 
            RECT 7.6 62.07 7.77 62.4 ; 
            RECT 8.89 62.07 9.06 62.4 ; 
            RECT 10.18 62.07 10.35 62.4 ; 
            RECT 11.47 62.07 11.64 62.4 ; 
            RECT 5.585 61.5 5.915 61.83 ; 
            RECT 12.36 62.07 12.53 62.4 ; 
            RECT 13.65 62.07 13.82 62.4 ; 
            RECT 14.94 62.07 15.11 62.4 ; 
            RECT 16.23 62.07 16.4 62.4 ; 
            RECT 17.52 62.07 17.69 62.4 ; 
            RECT 14.215 61.5 14.545 61.83 ; 
            RECT 18.41 62.07 18.58 62.4 ; 
            RECT 19.7 62.07 19.87 62.4 ; 
            RECT 20.99 62.07 21.16 62.4 ; 
            RECT 18.975 61.5 19.305 61.83 ; 
            RECT 21.88 62.07 22.05 62.4 ; 
            RECT 23.17 62.07 23.34 62.4 ; 
            RECT 22.445 61.5 22.775 61.83 ; 
            RECT 24.06 62.07 24.23 62.4 ; 
            RECT 25.35 62.07 25.52 62.4 ; 
            RECT 24.625 61.5 24.955 61.83 ; 
            RECT 26.24 62.07 26.41 62.4 ; 
            RECT 27.53 62.07 27.7 62.4 ; 
            RECT 26.805 61.5 27.135 61.83 ; 
            RECT 28.42 62.07 28.59 62.4 ; 
            RECT 29.71 62.07 29.88 62.4 ; 
            RECT 31 62.07 31.17 62.4 ; 
            RECT 32.29 62.07 32.46 62.4 ; 
            RECT 33.58 62.07 33.75 62.4 ; 
            RECT 34.87 62.07 35.04 62.4 ; 
            RECT 36.16 62.07 36.33 62.4 ; 
            RECT 37.45 62.07 37.62 62.4 ; 
            RECT 38.74 62.07 38.91 62.4 ; 
            RECT 32.855 61.5 33.185 61.83 ; 
            RECT 0.59 14.225 61.94 14.635 ; 
            RECT 0.59 28.875 61.94 29.285 ; 
            RECT 0.59 43.525 61.94 43.935 ; 
            RECT 0.59 57.215 61.94 57.625 ; 
            RECT 0.18 0.18 62.35 0.59 ; 
            RECT 0.18 63.115 62.35 63.525 ; 
            RECT 0.18 0.59 0.59 63.115 ; 
            RECT 61.94 0.59 62.35 63.115 ; 
        LAYER met1 ;
            RECT 1.105 1.315 1.365 4.125 ; 
            RECT 5.395 1.315 5.655 4.125 ; 
            RECT 9.685 1.315 9.945 4.125 ; 
            RECT 13.975 1.315 14.235 4.125 ; 
            RECT 18.265 1.315 18.525 4.125 ; 
            RECT 22.555 1.315 22.815 4.125 ; 
            RECT 26.845 1.315 27.105 4.125 ; 
            RECT 31.135 1.315 31.395 4.125 ; 
            RECT 35.425 1.315 35.685 4.125 ; 
            RECT 39.715 1.315 39.975 4.125 ; 
            RECT 44.005 1.315 44.265 4.125 ; 
            RECT 48.295 1.315 48.555 4.125 ; 
            RECT 52.585 1.315 52.845 4.125 ; 
            RECT 56.875 1.315 57.135 4.125 ; 
            RECT 61.165 1.315 61.425 4.125 ; 
            RECT 3.25 4.395 3.51 4.685 ; 
            RECT 28.99 4.395 29.25 4.685 ; 
            RECT 59.02 4.395 59.28 4.685 ; 
            RECT 1.105 1.315 1.365 5.225 ; 
            RECT 5.395 1.315 5.655 5.225 ; 
            RECT 9.685 1.315 9.945 6.665 ; 
            RECT 13.975 1.315 14.235 5.225 ; 
            RECT 18.265 1.315 18.525 7.145 ; 
            RECT 22.555 1.315 22.815 5.225 ; 
            RECT 26.845 1.315 27.105 7.145 ; 
            RECT 31.135 1.315 31.395 5.225 ; 
            RECT 35.425 1.315 35.685 6.665 ; 
            RECT 39.715 1.315 39.975 5.225 ; 
            RECT 44.005 1.315 44.265 6.185 ; 
            RECT 48.295 1.315 48.555 5.225 ; 
            RECT 52.585 1.315 52.845 7.145 ; 
            RECT 56.875 1.315 57.135 5.225 ; 
            RECT 61.165 1.315 61.425 5.225 ; 
            RECT 3.25 4.395 3.51 5.225 ; 
            RECT 28.99 4.395 29.25 5.705 ; 
            RECT 59.02 4.395 59.28 5.225 ; 
            RECT 1.105 11.045 1.365 13.855 ; 
            RECT 5.395 11.045 5.655 13.855 ; 
            RECT 9.685 11.045 9.945 13.855 ; 
            RECT 13.975 11.045 14.235 13.855 ; 
            RECT 18.265 11.045 18.525 13.855 ; 
            RECT 22.555 11.045 22.815 13.855 ; 
            RECT 26.845 11.045 27.105 13.855 ; 
            RECT 31.135 11.045 31.395 13.855 ; 
            RECT 35.425 11.045 35.685 13.855 ; 
            RECT 39.715 11.045 39.975 13.855 ; 
            RECT 44.005 11.045 44.265 13.855 ; 
            RECT 48.295 11.045 48.555 13.855 ; 
            RECT 52.585 11.045 52.845 13.855 ; 
            RECT 56.875 11.045 57.135 13.855 ; 
            RECT 61.165 11.045 61.425 13.855 ; 
            RECT 3.25 10.485 3.51 10.775 ; 
            RECT 28.99 10.485 29.25 10.775 ; 
            RECT 59.02 10.485 59.28 10.775 ; 
            RECT 1.105 7.545 1.365 13.855 ; 
            RECT 5.395 7.545 5.655 13.855 ; 
            RECT 9.685 9.465 9.945 13.855 ; 
            RECT 13.975 7.545 14.235 13.855 ; 
            RECT 18.265 9.945 18.525 13.855 ; 
            RECT 22.555 7.545 22.815 13.855 ; 
            RECT 26.845 9.945 27.105 13.855 ; 
            RECT 31.135 7.545 31.395 13.855 ; 
            RECT 35.425 8.985 35.685 13.855 ; 
            RECT 39.715 7.545 39.975 13.855 ; 
            RECT 44.005 8.505 44.265 13.855 ; 
            RECT 48.295 7.545 48.555 13.855 ; 
            RECT 52.585 8.985 52.845 13.855 ; 
            RECT 56.875 7.545 57.135 13.855 ; 
            RECT 61.165 7.545 61.425 13.855 ; 
            RECT 3.25 7.545 3.51 10.775 ; 
            RECT 28.99 8.025 29.25 10.775 ; 
            RECT 59.02 7.545 59.28 10.775 ; 
            RECT 1.105 15.005 1.365 17.815 ; 
            RECT 5.395 15.005 5.655 17.815 ; 
            RECT 9.685 15.005 9.945 17.815 ; 
            RECT 13.975 15.005 14.235 17.815 ; 
            RECT 18.265 15.005 18.525 17.815 ; 
            RECT 22.555 15.005 22.815 17.815 ; 
            RECT 26.845 15.005 27.105 17.815 ; 
            RECT 31.135 15.005 31.395 17.815 ; 
            RECT 35.425 15.005 35.685 17.815 ; 
            RECT 39.715 15.005 39.975 17.815 ; 
            RECT 44.005 15.005 44.265 17.815 ; 
            RECT 48.295 15.005 48.555 17.815 ; 
            RECT 52.585 15.005 52.845 17.815 ; 
            RECT 56.875 15.005 57.135 17.815 ; 
            RECT 61.165 15.005 61.425 17.815 ; 
            RECT 3.25 18.085 3.51 18.375 ; 
            RECT 28.99 18.085 29.25 18.375 ; 
            RECT 59.02 18.085 59.28 18.375 ; 
            RECT 1.105 15.005 1.365 18.915 ; 
            RECT 5.395 15.005 5.655 18.915 ; 
            RECT 9.685 15.005 9.945 19.875 ; 
            RECT 13.975 15.005 14.235 18.915 ; 
            RECT 18.265 15.005 18.525 20.355 ; 
            RECT 22.555 15.005 22.815 18.915 ; 
            RECT 26.845 15.005 27.105 20.355 ; 
            RECT 31.135 15.005 31.395 18.915 ; 
            RECT 35.425 15.005 35.685 20.835 ; 
            RECT 39.715 15.005 39.975 18.915 ; 
            RECT 44.005 15.005 44.265 20.835 ; 
            RECT 48.295 15.005 48.555 18.915 ; 
            RECT 52.585 15.005 52.845 20.355 ; 
            RECT 56.875 15.005 57.135 18.915 ; 
            RECT 61.165 15.005 61.425 18.915 ; 
            RECT 3.25 18.085 3.51 18.915 ; 
            RECT 28.99 18.085 29.25 19.395 ; 
            RECT 59.02 18.085 59.28 18.915 ; 
            RECT 1.105 25.695 1.365 28.505 ; 
            RECT 5.395 25.695 5.655 28.505 ; 
            RECT 9.685 25.695 9.945 28.505 ; 
            RECT 13.975 25.695 14.235 28.505 ; 
            RECT 18.265 25.695 18.525 28.505 ; 
            RECT 22.555 25.695 22.815 28.505 ; 
            RECT 26.845 25.695 27.105 28.505 ; 
            RECT 31.135 25.695 31.395 28.505 ; 
            RECT 35.425 25.695 35.685 28.505 ; 
            RECT 39.715 25.695 39.975 28.505 ; 
            RECT 44.005 25.695 44.265 28.505 ; 
            RECT 48.295 25.695 48.555 28.505 ; 
            RECT 52.585 25.695 52.845 28.505 ; 
            RECT 56.875 25.695 57.135 28.505 ; 
            RECT 61.165 25.695 61.425 28.505 ; 
            RECT 3.25 25.135 3.51 25.425 ; 
            RECT 28.99 25.135 29.25 25.425 ; 
            RECT 59.02 25.135 59.28 25.425 ; 
            RECT 1.105 21.235 1.365 28.505 ; 
            RECT 5.395 21.235 5.655 28.505 ; 
            RECT 9.685 24.115 9.945 28.505 ; 
            RECT 13.975 21.235 14.235 28.505 ; 
            RECT 18.265 24.595 18.525 28.505 ; 
            RECT 22.555 21.235 22.815 28.505 ; 
            RECT 26.845 22.675 27.105 28.505 ; 
            RECT 31.135 21.235 31.395 28.505 ; 
            RECT 35.425 23.155 35.685 28.505 ; 
            RECT 39.715 21.235 39.975 28.505 ; 
            RECT 44.005 22.195 44.265 28.505 ; 
            RECT 48.295 21.235 48.555 28.505 ; 
            RECT 52.585 23.635 52.845 28.505 ; 
            RECT 56.875 21.235 57.135 28.505 ; 
            RECT 61.165 21.235 61.425 28.505 ; 
            RECT 3.25 21.235 3.51 25.425 ; 
            RECT 28.99 21.715 29.25 25.425 ; 
            RECT 59.02 21.235 59.28 25.425 ; 
            RECT 1.105 29.655 1.365 32.465 ; 
            RECT 5.395 29.655 5.655 32.465 ; 
            RECT 9.685 29.655 9.945 32.465 ; 
            RECT 13.975 29.655 14.235 32.465 ; 
            RECT 18.265 29.655 18.525 32.465 ; 
            RECT 22.555 29.655 22.815 32.465 ; 
            RECT 26.845 29.655 27.105 32.465 ; 
            RECT 31.135 29.655 31.395 32.465 ; 
            RECT 35.425 29.655 35.685 32.465 ; 
            RECT 39.715 29.655 39.975 32.465 ; 
            RECT 44.005 29.655 44.265 32.465 ; 
            RECT 48.295 29.655 48.555 32.465 ; 
            RECT 52.585 29.655 52.845 32.465 ; 
            RECT 56.875 29.655 57.135 32.465 ; 
            RECT 61.165 29.655 61.425 32.465 ; 
            RECT 3.25 32.735 3.51 33.025 ; 
            RECT 20.41 32.735 20.67 33.025 ; 
            RECT 37.57 32.735 37.83 33.025 ; 
            RECT 46.15 32.735 46.41 33.025 ; 
            RECT 59.02 32.735 59.28 33.025 ; 
            RECT 1.105 29.655 1.365 33.565 ; 
            RECT 5.395 29.655 5.655 33.565 ; 
            RECT 9.685 29.655 9.945 35.965 ; 
            RECT 13.975 29.655 14.235 33.565 ; 
            RECT 18.265 29.655 18.525 35.005 ; 
            RECT 22.555 29.655 22.815 33.565 ; 
            RECT 26.845 29.655 27.105 35.485 ; 
            RECT 31.135 29.655 31.395 33.565 ; 
            RECT 35.425 29.655 35.685 34.525 ; 
            RECT 39.715 29.655 39.975 33.565 ; 
            RECT 44.005 29.655 44.265 36.925 ; 
            RECT 48.295 29.655 48.555 33.565 ; 
            RECT 52.585 29.655 52.845 36.445 ; 
            RECT 56.875 29.655 57.135 33.565 ; 
            RECT 61.165 29.655 61.425 33.565 ; 
            RECT 3.25 32.735 3.51 33.565 ; 
            RECT 20.41 32.735 20.67 34.045 ; 
            RECT 37.57 32.735 37.83 33.565 ; 
            RECT 46.15 32.735 46.41 34.045 ; 
            RECT 59.02 32.735 59.28 33.565 ; 
            RECT 1.105 40.345 1.365 43.155 ; 
            RECT 5.395 40.345 5.655 43.155 ; 
            RECT 9.685 40.345 9.945 43.155 ; 
            RECT 13.975 40.345 14.235 43.155 ; 
            RECT 18.265 40.345 18.525 43.155 ; 
            RECT 22.555 40.345 22.815 43.155 ; 
            RECT 26.845 40.345 27.105 43.155 ; 
            RECT 31.135 40.345 31.395 43.155 ; 
            RECT 35.425 40.345 35.685 43.155 ; 
            RECT 39.715 40.345 39.975 43.155 ; 
            RECT 44.005 40.345 44.265 43.155 ; 
            RECT 48.295 40.345 48.555 43.155 ; 
            RECT 52.585 40.345 52.845 43.155 ; 
            RECT 56.875 40.345 57.135 43.155 ; 
            RECT 61.165 40.345 61.425 43.155 ; 
            RECT 3.25 39.785 3.51 40.075 ; 
            RECT 28.99 39.785 29.25 40.075 ; 
            RECT 59.02 39.785 59.28 40.075 ; 
            RECT 1.105 37.325 1.365 43.155 ; 
            RECT 5.395 37.325 5.655 43.155 ; 
            RECT 9.685 38.765 9.945 43.155 ; 
            RECT 13.975 37.325 14.235 43.155 ; 
            RECT 18.265 39.245 18.525 43.155 ; 
            RECT 22.555 37.325 22.815 43.155 ; 
            RECT 26.845 39.245 27.105 43.155 ; 
            RECT 31.135 37.325 31.395 43.155 ; 
            RECT 35.425 38.765 35.685 43.155 ; 
            RECT 39.715 37.325 39.975 43.155 ; 
            RECT 44.005 38.765 44.265 43.155 ; 
            RECT 48.295 37.325 48.555 43.155 ; 
            RECT 52.585 38.285 52.845 43.155 ; 
            RECT 56.875 37.325 57.135 43.155 ; 
            RECT 61.165 37.325 61.425 43.155 ; 
            RECT 3.25 37.325 3.51 40.075 ; 
            RECT 28.99 37.805 29.25 40.075 ; 
            RECT 59.02 37.325 59.28 40.075 ; 
            RECT 1.105 44.305 1.365 47.115 ; 
            RECT 5.395 44.305 5.655 47.115 ; 
            RECT 9.685 44.305 9.945 47.115 ; 
            RECT 13.975 44.305 14.235 47.115 ; 
            RECT 18.265 44.305 18.525 47.115 ; 
            RECT 22.555 44.305 22.815 47.115 ; 
            RECT 26.845 44.305 27.105 47.115 ; 
            RECT 31.135 44.305 31.395 47.115 ; 
            RECT 35.425 44.305 35.685 47.115 ; 
            RECT 39.715 44.305 39.975 47.115 ; 
            RECT 44.005 44.305 44.265 47.115 ; 
            RECT 48.295 44.305 48.555 47.115 ; 
            RECT 52.585 44.305 52.845 47.115 ; 
            RECT 56.875 44.305 57.135 47.115 ; 
            RECT 61.165 44.305 61.425 47.115 ; 
            RECT 3.25 47.385 3.51 47.675 ; 
            RECT 28.99 47.385 29.25 47.675 ; 
            RECT 59.02 47.385 59.28 47.675 ; 
            RECT 1.105 44.305 1.365 48.215 ; 
            RECT 5.395 44.305 5.655 48.215 ; 
            RECT 9.685 44.305 9.945 49.655 ; 
            RECT 13.975 44.305 14.235 48.215 ; 
            RECT 18.265 44.305 18.525 49.175 ; 
            RECT 22.555 44.305 22.815 48.215 ; 
            RECT 26.845 44.305 27.105 49.655 ; 
            RECT 31.135 44.305 31.395 48.215 ; 
            RECT 35.425 44.305 35.685 50.615 ; 
            RECT 39.715 44.305 39.975 48.215 ; 
            RECT 44.005 44.305 44.265 50.615 ; 
            RECT 48.295 44.305 48.555 48.215 ; 
            RECT 52.585 44.305 52.845 50.135 ; 
            RECT 56.875 44.305 57.135 48.215 ; 
            RECT 61.165 44.305 61.425 48.215 ; 
            RECT 3.25 47.385 3.51 48.215 ; 
            RECT 28.99 47.385 29.25 48.695 ; 
            RECT 59.02 47.385 59.28 48.215 ; 
            RECT 1.105 54.035 1.365 56.845 ; 
            RECT 5.395 54.035 5.655 56.845 ; 
            RECT 9.685 54.035 9.945 56.845 ; 
            RECT 13.975 54.035 14.235 56.845 ; 
            RECT 18.265 54.035 18.525 56.845 ; 
            RECT 22.555 54.035 22.815 56.845 ; 
            RECT 26.845 54.035 27.105 56.845 ; 
            RECT 31.135 54.035 31.395 56.845 ; 
            RECT 35.425 54.035 35.685 56.845 ; 
            RECT 39.715 54.035 39.975 56.845 ; 
            RECT 44.005 54.035 44.265 56.845 ; 
            RECT 48.295 54.035 48.555 56.845 ; 
            RECT 52.585 54.035 52.845 56.845 ; 
            RECT 56.875 54.035 57.135 56.845 ; 
            RECT 61.165 54.035 61.425 56.845 ; 
            RECT 3.25 53.475 3.51 53.765 ; 
            RECT 28.99 53.475 29.25 53.765 ; 
            RECT 59.02 53.475 59.28 53.765 ; 
            RECT 1.105 51.015 1.365 56.845 ; 
            RECT 5.395 51.015 5.655 56.845 ; 
            RECT 9.685 52.935 9.945 56.845 ; 
            RECT 13.975 51.015 14.235 56.845 ; 
            RECT 18.265 51.975 18.525 56.845 ; 
            RECT 22.555 51.015 22.815 56.845 ; 
            RECT 26.845 52.455 27.105 56.845 ; 
            RECT 31.135 51.015 31.395 56.845 ; 
            RECT 35.425 52.935 35.685 56.845 ; 
            RECT 39.715 51.015 39.975 56.845 ; 
            RECT 44.005 52.935 44.265 56.845 ; 
            RECT 48.295 51.015 48.555 56.845 ; 
            RECT 52.585 52.455 52.845 56.845 ; 
            RECT 56.875 51.015 57.135 56.845 ; 
            RECT 61.165 51.015 61.425 56.845 ; 
            RECT 3.25 51.015 3.51 53.765 ; 
            RECT 28.99 51.495 29.25 53.765 ; 
            RECT 59.02 51.015 59.28 53.765 ; 
            RECT 1.105 62.09 1.365 62.38 ; 
            RECT 2.395 62.09 2.655 62.38 ; 
            RECT 3.685 62.09 3.945 62.38 ; 
            RECT 4.975 62.09 5.235 62.38 ; 
            RECT 6.265 62.09 6.525 62.38 ; 
            RECT 7.555 62.09 7.815 62.38 ; 
            RECT 8.845 62.09 9.105 62.38 ; 
            RECT 10.135 62.09 10.395 62.38 ; 
            RECT 11.425 62.09 11.685 62.38 ; 
            RECT 5.62 61.52 5.88 61.81 ; 
            RECT 12.315 62.09 12.575 62.38 ; 
            RECT 13.605 62.09 13.865 62.38 ; 
            RECT 14.895 62.09 15.155 62.38 ; 
            RECT 16.185 62.09 16.445 62.38 ; 
            RECT 17.475 62.09 17.735 62.38 ; 
            RECT 14.25 61.52 14.51 61.81 ; 
            RECT 18.365 62.09 18.625 62.38 ; 
            RECT 19.655 62.09 19.915 62.38 ; 
            RECT 20.945 62.09 21.205 62.38 ; 
            RECT 19.01 61.52 19.27 61.81 ; 
            RECT 21.835 62.09 22.095 62.38 ; 
            RECT 23.125 62.09 23.385 62.38 ; 
            RECT 22.48 61.52 22.74 61.81 ; 
            RECT 24.015 62.09 24.275 62.38 ; 
            RECT 25.305 62.09 25.565 62.38 ; 
            RECT 24.66 61.52 24.92 61.81 ; 
            RECT 26.195 62.09 26.455 62.38 ; 
            RECT 27.485 62.09 27.745 62.38 ; 
            RECT 26.84 61.52 27.1 61.81 ; 
            RECT 28.375 62.09 28.635 62.38 ; 
            RECT 29.665 62.09 29.925 62.38 ; 
            RECT 30.955 62.09 31.215 62.38 ; 
            RECT 32.245 62.09 32.505 62.38 ; 
            RECT 33.535 62.09 33.795 62.38 ; 
            RECT 34.825 62.09 35.085 62.38 ; 
            RECT 36.115 62.09 36.375 62.38 ; 
            RECT 37.405 62.09 37.665 62.38 ; 
            RECT 38.695 62.09 38.955 62.38 ; 
            RECT 32.89 61.52 33.15 61.81 ; 
            RECT 5.62 58.58 5.88 61.81 ; 
            RECT 14.25 59.06 14.51 61.81 ; 
            RECT 19.01 59.54 19.27 61.81 ; 
            RECT 22.48 60.02 22.74 61.81 ; 
            RECT 24.66 60.5 24.92 61.81 ; 
            RECT 26.84 60.98 27.1 61.81 ; 
            RECT 32.89 58.1 33.15 61.81 ; 
            RECT 1.105 62.09 1.365 64.095 ; 
            RECT 2.395 62.09 2.655 67.455 ; 
            RECT 3.685 62.09 3.945 64.095 ; 
            RECT 4.975 62.09 5.235 67.455 ; 
            RECT 6.265 62.09 6.525 64.095 ; 
            RECT 7.555 62.09 7.815 67.455 ; 
            RECT 8.845 62.09 9.105 64.095 ; 
            RECT 10.135 62.09 10.395 67.455 ; 
            RECT 11.425 62.09 11.685 64.095 ; 
            RECT 12.315 62.09 12.575 64.575 ; 
            RECT 13.605 62.09 13.865 67.935 ; 
            RECT 14.895 62.09 15.155 64.575 ; 
            RECT 16.185 62.09 16.445 67.935 ; 
            RECT 17.475 62.09 17.735 64.575 ; 
            RECT 18.365 62.09 18.625 65.055 ; 
            RECT 19.655 62.09 19.915 68.415 ; 
            RECT 20.945 62.09 21.205 65.055 ; 
            RECT 21.835 62.09 22.095 65.535 ; 
            RECT 23.125 62.09 23.385 68.895 ; 
            RECT 24.015 62.09 24.275 66.015 ; 
            RECT 25.305 62.09 25.565 69.375 ; 
            RECT 26.195 62.09 26.455 66.495 ; 
            RECT 27.485 62.09 27.745 69.855 ; 
            RECT 28.375 62.09 28.635 63.615 ; 
            RECT 29.665 62.09 29.925 63.135 ; 
            RECT 30.955 62.09 31.215 63.615 ; 
            RECT 32.245 62.09 32.505 63.135 ; 
            RECT 33.535 62.09 33.795 63.615 ; 
            RECT 34.825 62.09 35.085 63.135 ; 
            RECT 36.115 62.09 36.375 63.615 ; 
            RECT 37.405 62.09 37.665 63.135 ; 
            RECT 38.695 62.09 38.955 63.615 ; 
            RECT 64.94 66.995 65.2 72.535 ; 
            RECT 65.4 67.475 65.66 72.535 ; 
            RECT 65.86 67.955 66.12 72.535 ; 
            RECT 66.32 68.435 66.58 72.535 ; 
            RECT 66.78 68.915 67.04 72.535 ; 
            RECT 67.24 69.395 67.5 72.535 ; 
            RECT 67.7 66.515 67.96 72.535 ; 
            RECT 68.16 4.765 68.42 72.535 ; 
            RECT 68.62 5.245 68.88 72.535 ; 
            RECT 69.08 57.96 69.34 72.535 ; 
            RECT 69.54 58.44 69.8 72.535 ; 
            RECT 70 58.92 70.26 72.535 ; 
            RECT 70.46 59.4 70.72 72.535 ; 
            RECT 70.92 59.88 71.18 72.535 ; 
            RECT 71.38 60.36 71.64 72.535 ; 
            RECT 71.84 60.84 72.1 72.535 ; 
            RECT 72.3 5.725 72.56 64.715 ; 
            RECT 72.76 6.205 73.02 64.235 ; 
            RECT 73.22 6.685 73.48 63.755 ; 
            RECT 73.68 9.325 73.94 65.195 ; 
            RECT 74.14 22.535 74.4 66.155 ; 
            RECT 74.6 23.495 74.86 65.675 ; 
            RECT 75.06 34.065 75.32 66.635 ; 
            RECT 61.985 4.905 62.305 5.225 ; 
            RECT 61.985 7.545 62.305 7.865 ; 
            RECT 61.985 18.595 62.305 18.915 ; 
            RECT 61.985 21.235 62.305 21.555 ; 
            RECT 61.985 33.245 62.305 33.565 ; 
            RECT 61.985 37.325 62.305 37.645 ; 
            RECT 61.985 47.895 62.305 48.215 ; 
            RECT 61.985 51.015 62.305 51.335 ; 
        LAYER met2 ;
            RECT 1.09 4.905 68.42 5.225 ; 
            RECT 1.09 5.385 68.88 5.705 ; 
            RECT 1.09 5.865 72.56 6.185 ; 
            RECT 1.09 6.345 73.02 6.665 ; 
            RECT 1.09 6.825 73.48 7.145 ; 
            RECT 1.09 7.545 68.42 7.865 ; 
            RECT 1.09 8.025 68.88 8.345 ; 
            RECT 1.09 8.505 72.56 8.825 ; 
            RECT 1.09 8.985 73.02 9.305 ; 
            RECT 1.09 9.465 73.94 9.785 ; 
            RECT 1.09 9.945 73.48 10.265 ; 
            RECT 1.09 18.595 68.42 18.915 ; 
            RECT 1.09 19.075 68.88 19.395 ; 
            RECT 1.09 19.555 72.56 19.875 ; 
            RECT 1.09 20.035 73.02 20.355 ; 
            RECT 1.09 20.515 73.48 20.835 ; 
            RECT 1.09 21.235 68.42 21.555 ; 
            RECT 1.09 21.715 68.88 22.035 ; 
            RECT 1.09 22.195 72.56 22.515 ; 
            RECT 1.09 22.675 74.4 22.995 ; 
            RECT 1.09 23.155 73.02 23.475 ; 
            RECT 1.09 23.635 74.86 23.955 ; 
            RECT 1.09 24.115 73.94 24.435 ; 
            RECT 1.09 24.595 73.48 24.915 ; 
            RECT 1.09 33.245 68.42 33.565 ; 
            RECT 1.09 33.725 68.88 34.045 ; 
            RECT 1.09 34.205 75.32 34.525 ; 
            RECT 1.09 34.685 72.56 35.005 ; 
            RECT 1.09 35.165 73.02 35.485 ; 
            RECT 1.09 35.645 74.86 35.965 ; 
            RECT 1.09 36.125 73.94 36.445 ; 
            RECT 1.09 36.605 73.48 36.925 ; 
            RECT 1.09 37.325 68.42 37.645 ; 
            RECT 1.09 37.805 68.88 38.125 ; 
            RECT 1.09 38.285 72.56 38.605 ; 
            RECT 1.09 38.765 73.02 39.085 ; 
            RECT 1.09 39.245 73.48 39.565 ; 
            RECT 1.09 47.895 68.42 48.215 ; 
            RECT 1.09 48.375 68.88 48.695 ; 
            RECT 1.09 48.855 72.56 49.175 ; 
            RECT 1.09 49.335 73.02 49.655 ; 
            RECT 1.09 49.815 73.94 50.135 ; 
            RECT 1.09 50.295 73.48 50.615 ; 
            RECT 1.09 51.015 68.42 51.335 ; 
            RECT 1.09 51.495 68.88 51.815 ; 
            RECT 1.09 51.975 72.56 52.295 ; 
            RECT 1.09 52.455 73.02 52.775 ; 
            RECT 1.09 52.935 73.48 53.255 ; 
            RECT 32.89 58.1 69.34 58.42 ; 
            RECT 5.62 58.58 69.8 58.9 ; 
            RECT 14.25 59.06 70.26 59.38 ; 
            RECT 19.01 59.54 70.72 59.86 ; 
            RECT 22.48 60.02 71.18 60.34 ; 
            RECT 24.66 60.5 71.64 60.82 ; 
            RECT 26.84 60.98 72.1 61.3 ; 
            RECT 29.665 62.815 68.88 63.135 ; 
            RECT 28.375 63.295 73.48 63.615 ; 
            RECT 1.105 63.775 73.02 64.095 ; 
            RECT 12.315 64.255 72.56 64.575 ; 
            RECT 18.365 64.735 73.94 65.055 ; 
            RECT 21.835 65.215 74.86 65.535 ; 
            RECT 24.015 65.695 74.4 66.015 ; 
            RECT 26.195 66.175 75.32 66.495 ; 
            RECT 1.09 66.655 67.96 66.975 ; 
            RECT 2.395 67.135 65.2 67.455 ; 
            RECT 13.605 67.615 65.66 67.935 ; 
            RECT 19.655 68.095 66.12 68.415 ; 
            RECT 23.125 68.575 66.58 68.895 ; 
            RECT 25.305 69.055 67.04 69.375 ; 
            RECT 27.485 69.535 67.5 69.855 ; 
            RECT 1.09 70.015 67.96 70.335 ; 
    END 
END charge_mirror 
END LIBRARY 

