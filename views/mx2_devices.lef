# suitra generated this abstract from design/mx2_stage.toml; rebuild it with `make views`
VERSION 5.8 ; 
MACRO mx2_devices ; 
    CLASS BLOCK  ;
    FOREIGN mx2_devices 0 0 ;
    ORIGIN 0 0 ;
    SIZE 83.68 BY 57.045 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 41.64 0 42.04 1 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 44.84 0 45.24 1 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 36.04 0 36.44 1 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 44.04 0 44.44 1 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 37.64 0 38.04 1 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 35.24 0 35.64 1 ; 
        END 
    END S2 
    PIN D3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 39.24 0 39.64 1 ; 
        END 
    END D3 
    PIN G3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 45.64 0 46.04 1 ; 
        END 
    END G3 
    PIN S3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 48.04 0 48.44 1 ; 
        END 
    END S3 
    PIN D4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 38.44 0 38.84 1 ; 
        END 
    END D4 
    PIN G4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 36.84 0 37.24 1 ; 
        END 
    END G4 
    PIN D5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 46.44 0 46.84 1 ; 
        END 
    END D5 
    PIN G5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 47.24 0 47.64 1 ; 
        END 
    END G5 
    PIN XA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 40.84 0 41.24 1 ; 
        END 
    END XA 
    PIN XB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 42.44 0 42.84 1 ; 
        END 
    END XB 
    PIN INP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 40.04 0 40.44 1 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 43.24 0 43.64 1 ; 
        END 
    END INN 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 34.44 0 34.84 1 ; 
        END 
    END TAIL 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 33.64 0 34.04 1 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 48.84 0 49.24 1 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.18 3.18 83.5 3.59 ; 
            RECT 0.18 3.59 0.59 24.19 ; 
            RECT 0.18 24.19 83.5 24.6 ; 
            RECT 0.59 6.535 83.09 6.945 ; 
            RECT 0.59 11.05 83.09 11.46 ; 
            RECT 1.195 4.185 1.365 4.52 ; 
            RECT 11.335 4.715 11.505 5.05 ; 
            RECT 21.475 4.185 21.645 4.52 ; 
            RECT 21.54 43.145 62.14 43.555 ; 
            RECT 21.54 43.555 21.95 56.305 ; 
            RECT 21.54 56.305 62.14 56.715 ; 
            RECT 22.555 44.195 22.725 53.365 ; 
            RECT 23.195 53.615 23.365 53.95 ; 
            RECT 23.835 44.195 24.005 53.365 ; 
            RECT 24.475 53.615 24.645 53.95 ; 
            RECT 25.115 44.195 25.285 53.365 ; 
            RECT 25.755 53.615 25.925 53.95 ; 
            RECT 26.395 44.195 26.565 53.365 ; 
            RECT 27.035 53.615 27.205 53.95 ; 
            RECT 27.675 44.195 27.845 53.365 ; 
            RECT 28.315 53.615 28.485 53.95 ; 
            RECT 28.955 44.195 29.125 53.365 ; 
            RECT 29.595 53.615 29.765 53.95 ; 
            RECT 30.235 44.195 30.405 53.365 ; 
            RECT 30.875 53.615 31.045 53.95 ; 
            RECT 31.515 44.195 31.685 53.365 ; 
            RECT 31.615 4.715 31.785 5.05 ; 
            RECT 32.155 53.615 32.325 53.95 ; 
            RECT 32.795 44.195 32.965 53.365 ; 
            RECT 33.435 53.615 33.605 53.95 ; 
            RECT 34.075 44.195 34.245 53.365 ; 
            RECT 34.715 53.615 34.885 53.95 ; 
            RECT 35.04 27.11 48.64 27.52 ; 
            RECT 35.04 27.52 35.45 40.075 ; 
            RECT 35.04 40.075 48.64 40.485 ; 
            RECT 35.355 44.195 35.525 53.365 ; 
            RECT 35.995 53.615 36.165 53.95 ; 
            RECT 36.055 28.145 36.225 37.995 ; 
            RECT 36.635 44.195 36.805 53.365 ; 
            RECT 37.195 38.225 37.365 38.56 ; 
            RECT 37.275 53.615 37.445 53.95 ; 
            RECT 37.915 44.195 38.085 53.365 ; 
            RECT 38.335 28.145 38.505 37.995 ; 
            RECT 38.555 53.615 38.725 53.95 ; 
            RECT 39.195 12 39.365 22.19 ; 
            RECT 39.195 44.195 39.365 53.365 ; 
            RECT 39.475 38.225 39.645 38.56 ; 
            RECT 39.835 22.34 40.005 22.675 ; 
            RECT 39.835 53.615 40.005 53.95 ; 
            RECT 40.475 12 40.645 22.19 ; 
            RECT 40.475 44.195 40.645 53.365 ; 
            RECT 40.555 7.48 40.725 9.51 ; 
            RECT 40.615 28.145 40.785 37.995 ; 
            RECT 40.955 9.65 41.125 9.985 ; 
            RECT 41.115 22.34 41.285 22.675 ; 
            RECT 41.115 53.615 41.285 53.95 ; 
            RECT 41.355 7.48 41.525 9.51 ; 
            RECT 41.755 4.185 41.925 4.52 ; 
            RECT 41.755 9.65 41.925 9.985 ; 
            RECT 41.755 12 41.925 22.19 ; 
            RECT 41.755 38.225 41.925 38.56 ; 
            RECT 41.755 44.195 41.925 53.365 ; 
            RECT 42.155 7.48 42.325 9.51 ; 
            RECT 42.395 22.34 42.565 22.675 ; 
            RECT 42.395 53.615 42.565 53.95 ; 
            RECT 42.555 9.65 42.725 9.985 ; 
            RECT 42.895 28.145 43.065 37.995 ; 
            RECT 42.955 7.48 43.125 9.51 ; 
            RECT 43.035 12 43.205 22.19 ; 
            RECT 43.035 44.195 43.205 53.365 ; 
            RECT 43.675 22.34 43.845 22.675 ; 
            RECT 43.675 53.615 43.845 53.95 ; 
            RECT 44.035 38.225 44.205 38.56 ; 
            RECT 44.315 12 44.485 22.19 ; 
            RECT 44.315 44.195 44.485 53.365 ; 
            RECT 44.955 53.615 45.125 53.95 ; 
            RECT 45.175 28.145 45.345 37.995 ; 
            RECT 45.595 44.195 45.765 53.365 ; 
            RECT 46.235 53.615 46.405 53.95 ; 
            RECT 46.315 38.225 46.485 38.56 ; 
            RECT 46.875 44.195 47.045 53.365 ; 
            RECT 47.455 28.145 47.625 37.995 ; 
            RECT 47.515 53.615 47.685 53.95 ; 
            RECT 48.155 44.195 48.325 53.365 ; 
            RECT 48.23 27.52 48.64 40.075 ; 
            RECT 48.795 53.615 48.965 53.95 ; 
            RECT 49.435 44.195 49.605 53.365 ; 
            RECT 50.075 53.615 50.245 53.95 ; 
            RECT 50.715 44.195 50.885 53.365 ; 
            RECT 51.355 53.615 51.525 53.95 ; 
            RECT 51.895 4.715 52.065 5.05 ; 
            RECT 51.995 44.195 52.165 53.365 ; 
            RECT 52.635 53.615 52.805 53.95 ; 
            RECT 53.275 44.195 53.445 53.365 ; 
            RECT 53.915 53.615 54.085 53.95 ; 
            RECT 54.555 44.195 54.725 53.365 ; 
            RECT 55.195 53.615 55.365 53.95 ; 
            RECT 55.835 44.195 56.005 53.365 ; 
            RECT 56.475 53.615 56.645 53.95 ; 
            RECT 57.115 44.195 57.285 53.365 ; 
            RECT 57.755 53.615 57.925 53.95 ; 
            RECT 58.395 44.195 58.565 53.365 ; 
            RECT 59.035 53.615 59.205 53.95 ; 
            RECT 59.675 44.195 59.845 53.365 ; 
            RECT 60.315 53.615 60.485 53.95 ; 
            RECT 60.955 44.195 61.125 53.365 ; 
            RECT 61.73 43.555 62.14 56.305 ; 
            RECT 62.035 4.185 62.205 4.52 ; 
            RECT 72.175 4.715 72.345 5.05 ; 
            RECT 82.315 4.185 82.485 4.52 ; 
            RECT 83.09 3.59 83.5 24.19 ; 
        LAYER met1 ;
            RECT 1.15 4.125 1.41 5.425 ; 
            RECT 11.29 4.735 11.55 5.425 ; 
            RECT 21.43 4.125 21.69 5.425 ; 
            RECT 21.54 43.145 21.95 56.715 ; 
            RECT 22.51 44.135 22.77 54.745 ; 
            RECT 23.15 53.635 23.41 54.745 ; 
            RECT 23.79 44.135 24.05 54.745 ; 
            RECT 24.43 53.635 24.69 55.165 ; 
            RECT 25.07 44.135 25.33 54.325 ; 
            RECT 25.71 53.635 25.97 55.585 ; 
            RECT 26.35 44.135 26.61 56.005 ; 
            RECT 26.99 53.635 27.25 55.585 ; 
            RECT 27.63 44.135 27.89 54.325 ; 
            RECT 28.27 53.635 28.53 55.165 ; 
            RECT 28.91 44.135 29.17 54.745 ; 
            RECT 29.55 53.635 29.81 55.165 ; 
            RECT 30.19 44.135 30.45 54.325 ; 
            RECT 30.83 53.635 31.09 55.585 ; 
            RECT 31.47 44.135 31.73 56.005 ; 
            RECT 31.57 4.735 31.83 5.845 ; 
            RECT 32.11 53.635 32.37 55.585 ; 
            RECT 32.75 44.135 33.01 54.325 ; 
            RECT 33.39 53.635 33.65 55.165 ; 
            RECT 34.03 44.135 34.29 54.745 ; 
            RECT 34.67 53.635 34.93 55.165 ; 
            RECT 35.04 27.11 35.45 40.485 ; 
            RECT 35.31 44.135 35.57 54.325 ; 
            RECT 35.95 53.635 36.21 55.585 ; 
            RECT 36.01 28.085 36.27 38.935 ; 
            RECT 36.59 44.135 36.85 56.005 ; 
            RECT 37.15 38.245 37.41 38.935 ; 
            RECT 37.23 53.635 37.49 55.585 ; 
            RECT 37.87 44.135 38.13 54.325 ; 
            RECT 38.29 28.085 38.55 38.935 ; 
            RECT 38.51 53.635 38.77 55.165 ; 
            RECT 39.15 11.94 39.41 23.05 ; 
            RECT 39.15 44.135 39.41 54.745 ; 
            RECT 39.43 38.245 39.69 39.355 ; 
            RECT 39.79 22.36 40.05 23.05 ; 
            RECT 39.79 53.635 40.05 55.165 ; 
            RECT 40.43 11.94 40.69 23.05 ; 
            RECT 40.43 44.135 40.69 54.325 ; 
            RECT 40.51 7.42 40.77 10.36 ; 
            RECT 40.57 28.085 40.83 39.775 ; 
            RECT 40.91 9.67 41.17 10.36 ; 
            RECT 41.07 22.36 41.33 23.89 ; 
            RECT 41.07 53.635 41.33 55.585 ; 
            RECT 41.31 7.42 41.57 10.36 ; 
            RECT 41.71 4.125 41.97 6.265 ; 
            RECT 41.71 9.67 41.97 10.78 ; 
            RECT 41.71 11.94 41.97 23.47 ; 
            RECT 41.71 38.245 41.97 39.355 ; 
            RECT 41.71 44.135 41.97 56.005 ; 
            RECT 42.11 7.42 42.37 10.36 ; 
            RECT 42.35 22.36 42.61 23.89 ; 
            RECT 42.35 53.635 42.61 55.585 ; 
            RECT 42.51 9.67 42.77 10.36 ; 
            RECT 42.85 28.085 43.11 38.935 ; 
            RECT 42.91 7.42 43.17 10.36 ; 
            RECT 42.99 11.94 43.25 23.05 ; 
            RECT 42.99 44.135 43.25 54.325 ; 
            RECT 43.63 22.36 43.89 23.05 ; 
            RECT 43.63 53.635 43.89 55.165 ; 
            RECT 43.99 38.245 44.25 38.935 ; 
            RECT 44.27 11.94 44.53 23.05 ; 
            RECT 44.27 44.135 44.53 54.745 ; 
            RECT 44.91 53.635 45.17 55.165 ; 
            RECT 45.13 28.085 45.39 39.355 ; 
            RECT 45.55 44.135 45.81 54.325 ; 
            RECT 46.19 53.635 46.45 55.585 ; 
            RECT 46.27 38.245 46.53 39.355 ; 
            RECT 46.83 44.135 47.09 56.005 ; 
            RECT 47.41 28.085 47.67 39.355 ; 
            RECT 47.47 53.635 47.73 55.585 ; 
            RECT 48.11 44.135 48.37 54.325 ; 
            RECT 48.75 53.635 49.01 55.165 ; 
            RECT 49.39 44.135 49.65 54.745 ; 
            RECT 50.03 53.635 50.29 55.165 ; 
            RECT 50.67 44.135 50.93 54.325 ; 
            RECT 51.31 53.635 51.57 55.585 ; 
            RECT 51.85 4.735 52.11 5.845 ; 
            RECT 51.95 44.135 52.21 56.005 ; 
            RECT 52.59 53.635 52.85 55.585 ; 
            RECT 53.23 44.135 53.49 54.325 ; 
            RECT 53.87 53.635 54.13 55.165 ; 
            RECT 54.51 44.135 54.77 54.745 ; 
            RECT 55.15 53.635 55.41 55.165 ; 
            RECT 55.79 44.135 56.05 54.325 ; 
            RECT 56.43 53.635 56.69 55.585 ; 
            RECT 57.07 44.135 57.33 56.005 ; 
            RECT 57.71 53.635 57.97 55.585 ; 
            RECT 58.35 44.135 58.61 54.325 ; 
            RECT 58.99 53.635 59.25 55.165 ; 
            RECT 59.63 44.135 59.89 54.745 ; 
            RECT 60.27 53.635 60.53 54.745 ; 
            RECT 60.91 44.135 61.17 54.745 ; 
            RECT 61.99 4.125 62.25 5.425 ; 
            RECT 72.13 4.735 72.39 5.425 ; 
            RECT 82.27 4.125 82.53 5.425 ; 
            RECT 83.09 3.18 83.5 24.6 ; 
        LAYER met2 ;
            RECT 1.12 5.135 82.56 5.395 ; 
            RECT 21.585 54.035 58.64 54.295 ; 
            RECT 21.585 56.38 21.905 56.64 ; 
            RECT 21.905 56.38 34.825 56.64 ; 
            RECT 22.48 54.455 61.2 54.715 ; 
            RECT 24.4 54.875 59.28 55.135 ; 
            RECT 25.04 54.035 58.64 54.295 ; 
            RECT 25.68 55.295 58 55.555 ; 
            RECT 26.32 55.715 57.36 55.975 ; 
            RECT 31.54 5.555 52.14 5.815 ; 
            RECT 33.655 38.635 34.025 38.915 ; 
            RECT 33.655 38.645 35.085 38.905 ; 
            RECT 33.655 40.14 34.025 40.42 ; 
            RECT 33.655 40.15 35.085 40.41 ; 
            RECT 34.455 54.025 34.825 54.305 ; 
            RECT 34.455 56.37 34.825 56.65 ; 
            RECT 35.085 38.645 43.14 38.905 ; 
            RECT 35.085 40.15 35.405 40.41 ; 
            RECT 35.255 10.06 35.625 10.34 ; 
            RECT 35.255 10.07 40.48 10.33 ; 
            RECT 35.98 38.645 43.14 38.905 ; 
            RECT 36.055 5.125 36.425 5.405 ; 
            RECT 36.855 39.055 37.225 39.335 ; 
            RECT 36.855 39.065 39.4 39.325 ; 
            RECT 37.655 10.48 38.025 10.76 ; 
            RECT 37.655 10.49 41.68 10.75 ; 
            RECT 38.455 39.475 38.825 39.755 ; 
            RECT 38.455 39.485 40.54 39.745 ; 
            RECT 39.12 22.76 44.56 23.02 ; 
            RECT 39.255 23.17 39.625 23.45 ; 
            RECT 39.255 23.18 41.68 23.44 ; 
            RECT 39.4 39.065 42 39.325 ; 
            RECT 40.055 54.865 40.425 55.145 ; 
            RECT 40.48 10.07 41.6 10.33 ; 
            RECT 40.54 39.485 40.86 39.745 ; 
            RECT 40.855 54.445 41.225 54.725 ; 
            RECT 41.04 23.6 42.64 23.86 ; 
            RECT 41.655 5.965 42.025 6.245 ; 
            RECT 41.68 5.975 42 6.235 ; 
            RECT 41.68 10.49 42 10.75 ; 
            RECT 41.68 23.18 42 23.44 ; 
            RECT 42.08 10.07 43.2 10.33 ; 
            RECT 42.455 55.705 42.825 55.985 ; 
            RECT 42.64 23.6 46.025 23.86 ; 
            RECT 43.2 10.07 44.425 10.33 ; 
            RECT 43.255 55.285 43.625 55.565 ; 
            RECT 43.96 38.645 44.28 38.905 ; 
            RECT 44.055 10.06 44.425 10.34 ; 
            RECT 44.28 38.645 47.625 38.905 ; 
            RECT 44.56 22.76 48.425 23.02 ; 
            RECT 44.855 5.545 45.225 5.825 ; 
            RECT 45.1 39.065 47.7 39.325 ; 
            RECT 45.655 23.59 46.025 23.87 ; 
            RECT 46.455 39.055 46.825 39.335 ; 
            RECT 47.255 38.635 47.625 38.915 ; 
            RECT 48.055 22.75 48.425 23.03 ; 
            RECT 48.855 24.255 49.225 24.535 ; 
            RECT 48.855 24.265 83.135 24.525 ; 
            RECT 83.135 24.265 83.455 24.525 ; 
        LAYER met3 ;
            RECT 33.64 1 34.04 40.465 ; 
            RECT 34.44 1 34.84 56.695 ; 
            RECT 35.24 1 35.64 10.385 ; 
            RECT 36.04 1 36.44 5.45 ; 
            RECT 36.84 1 37.24 39.38 ; 
            RECT 37.64 1 38.04 10.805 ; 
            RECT 38.44 1 38.84 39.8 ; 
            RECT 39.24 1 39.64 23.495 ; 
            RECT 40.04 1 40.44 55.61 ; 
            RECT 40.84 1 41.24 56.03 ; 
            RECT 41.64 1 42.04 6.29 ; 
            RECT 42.44 1 42.84 56.03 ; 
            RECT 43.24 1 43.64 55.61 ; 
            RECT 44.04 1 44.44 10.385 ; 
            RECT 44.84 1 45.24 5.87 ; 
            RECT 45.64 1 46.04 23.915 ; 
            RECT 46.44 1 46.84 39.38 ; 
            RECT 47.24 1 47.64 38.96 ; 
            RECT 48.04 1 48.44 23.075 ; 
            RECT 48.84 1 49.24 24.58 ; 
    END 
END mx2_devices 
END LIBRARY 

