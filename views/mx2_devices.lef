# suitra generated this abstract from design/mx2_stage.toml; rebuild it with `make views`
VERSION 5.8 ; 
MACRO mx2_devices ; 
    CLASS BLOCK  ;
    FOREIGN mx2_devices 0 0 ;
    ORIGIN 0 0 ;
    SIZE 143.2 BY 20.88 ;
    PIN D1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 41.68 2.555 42 2.815 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.54 2.975 31.86 3.235 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.12 2.135 1.44 2.395 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.73 6.83 3.05 7.09 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.33 7.25 2.65 7.51 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.13 6.41 1.45 6.67 ; 
        END 
    END S2 
    PIN D3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.68 19.28 4 19.54 ; 
        END 
    END D3 
    PIN G3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.04 19.7 3.36 19.96 ; 
        END 
    END G3 
    PIN S3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.12 18.86 1.44 19.12 ; 
        END 
    END S3 
    PIN D4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 91.51 12.285 91.83 12.545 ; 
        END 
    END D4 
    PIN G4 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 90.37 13.125 90.69 13.385 ; 
        END 
    END G4 
    PIN D5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 96.07 12.705 96.39 12.965 ; 
        END 
    END D5 
    PIN G5 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 94.93 13.545 95.25 13.805 ; 
        END 
    END G5 
    PIN XA 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 103.21 11.22 103.53 11.48 ; 
        END 
    END XA 
    PIN XB 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 107.05 12.06 107.37 12.32 ; 
        END 
    END XB 
    PIN INP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.13 12.48 105.45 12.74 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.41 12.9 106.73 13.16 ; 
        END 
    END INN 
    PIN TAIL 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.77 11.64 106.09 11.9 ; 
        END 
    END TAIL 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met2 ;
                RECT 86.95 11.865 87.27 12.125 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.18 0.18 1 0.59 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.18 0.18 83.5 0.59 ; 
            RECT 0.18 0.59 0.59 20.29 ; 
            RECT 0.18 20.29 83.5 20.7 ; 
            RECT 1.195 1.185 1.365 1.52 ; 
            RECT 1.195 8.1 1.365 18.29 ; 
            RECT 1.205 3.82 1.375 5.85 ; 
            RECT 1.605 5.99 1.775 6.325 ; 
            RECT 1.835 18.44 2.005 18.775 ; 
            RECT 2.005 3.82 2.175 5.85 ; 
            RECT 2.405 5.99 2.575 6.325 ; 
            RECT 2.475 8.1 2.645 18.29 ; 
            RECT 2.805 3.82 2.975 5.85 ; 
            RECT 3.115 18.44 3.285 18.775 ; 
            RECT 3.205 5.99 3.375 6.325 ; 
            RECT 3.605 3.82 3.775 5.85 ; 
            RECT 3.755 8.1 3.925 18.29 ; 
            RECT 4.395 18.44 4.565 18.775 ; 
            RECT 5.035 8.1 5.205 18.29 ; 
            RECT 5.675 18.44 5.845 18.775 ; 
            RECT 6.315 8.1 6.485 18.29 ; 
            RECT 11.335 1.715 11.505 2.05 ; 
            RECT 21.475 1.185 21.645 1.52 ; 
            RECT 31.615 1.715 31.785 2.05 ; 
            RECT 41.755 1.185 41.925 1.52 ; 
            RECT 51.895 1.715 52.065 2.05 ; 
            RECT 62.035 1.185 62.205 1.52 ; 
            RECT 72.175 1.715 72.345 2.05 ; 
            RECT 82.315 1.185 82.485 1.52 ; 
            RECT 83.09 0.59 83.5 20.29 ; 
            RECT 86.01 0.33 99.61 0.74 ; 
            RECT 86.01 0.74 86.42 14.135 ; 
            RECT 86.01 14.135 99.61 14.545 ; 
            RECT 87.025 1.365 87.195 11.215 ; 
            RECT 88.165 11.445 88.335 11.78 ; 
            RECT 89.305 1.365 89.475 11.215 ; 
            RECT 90.445 11.445 90.615 11.78 ; 
            RECT 91.585 1.365 91.755 11.215 ; 
            RECT 92.725 11.445 92.895 11.78 ; 
            RECT 93.865 1.365 94.035 11.215 ; 
            RECT 95.005 11.445 95.175 11.78 ; 
            RECT 96.145 1.365 96.315 11.215 ; 
            RECT 97.285 11.445 97.455 11.78 ; 
            RECT 98.425 1.365 98.595 11.215 ; 
            RECT 99.2 0.74 99.61 14.135 ; 
            RECT 102.27 0.33 142.87 0.74 ; 
            RECT 102.27 0.74 102.68 13.49 ; 
            RECT 102.27 13.49 142.87 13.9 ; 
            RECT 103.285 1.38 103.455 10.55 ; 
            RECT 103.925 10.8 104.095 11.135 ; 
            RECT 104.565 1.38 104.735 10.55 ; 
            RECT 105.205 10.8 105.375 11.135 ; 
            RECT 105.845 1.38 106.015 10.55 ; 
            RECT 106.485 10.8 106.655 11.135 ; 
            RECT 107.125 1.38 107.295 10.55 ; 
            RECT 107.765 10.8 107.935 11.135 ; 
            RECT 108.405 1.38 108.575 10.55 ; 
            RECT 109.045 10.8 109.215 11.135 ; 
            RECT 109.685 1.38 109.855 10.55 ; 
            RECT 110.325 10.8 110.495 11.135 ; 
            RECT 110.965 1.38 111.135 10.55 ; 
            RECT 111.605 10.8 111.775 11.135 ; 
            RECT 112.245 1.38 112.415 10.55 ; 
            RECT 112.885 10.8 113.055 11.135 ; 
            RECT 113.525 1.38 113.695 10.55 ; 
            RECT 114.165 10.8 114.335 11.135 ; 
            RECT 114.805 1.38 114.975 10.55 ; 
            RECT 115.445 10.8 115.615 11.135 ; 
            RECT 116.085 1.38 116.255 10.55 ; 
            RECT 116.725 10.8 116.895 11.135 ; 
            RECT 117.365 1.38 117.535 10.55 ; 
            RECT 118.005 10.8 118.175 11.135 ; 
            RECT 118.645 1.38 118.815 10.55 ; 
            RECT 119.285 10.8 119.455 11.135 ; 
            RECT 119.925 1.38 120.095 10.55 ; 
            RECT 120.565 10.8 120.735 11.135 ; 
            RECT 121.205 1.38 121.375 10.55 ; 
            RECT 121.845 10.8 122.015 11.135 ; 
            RECT 122.485 1.38 122.655 10.55 ; 
            RECT 123.125 10.8 123.295 11.135 ; 
            RECT 123.765 1.38 123.935 10.55 ; 
            RECT 124.405 10.8 124.575 11.135 ; 
            RECT 125.045 1.38 125.215 10.55 ; 
            RECT 125.685 10.8 125.855 11.135 ; 
            RECT 126.325 1.38 126.495 10.55 ; 
            RECT 126.965 10.8 127.135 11.135 ; 
            RECT 127.605 1.38 127.775 10.55 ; 
            RECT 128.245 10.8 128.415 11.135 ; 
            RECT 128.885 1.38 129.055 10.55 ; 
            RECT 129.525 10.8 129.695 11.135 ; 
            RECT 130.165 1.38 130.335 10.55 ; 
            RECT 130.805 10.8 130.975 11.135 ; 
            RECT 131.445 1.38 131.615 10.55 ; 
            RECT 132.085 10.8 132.255 11.135 ; 
            RECT 132.725 1.38 132.895 10.55 ; 
            RECT 133.365 10.8 133.535 11.135 ; 
            RECT 134.005 1.38 134.175 10.55 ; 
            RECT 134.645 10.8 134.815 11.135 ; 
            RECT 135.285 1.38 135.455 10.55 ; 
            RECT 135.925 10.8 136.095 11.135 ; 
            RECT 136.565 1.38 136.735 10.55 ; 
            RECT 137.205 10.8 137.375 11.135 ; 
            RECT 137.845 1.38 138.015 10.55 ; 
            RECT 138.485 10.8 138.655 11.135 ; 
            RECT 139.125 1.38 139.295 10.55 ; 
            RECT 139.765 10.8 139.935 11.135 ; 
            RECT 140.405 1.38 140.575 10.55 ; 
            RECT 141.045 10.8 141.215 11.135 ; 
            RECT 141.685 1.38 141.855 10.55 ; 
            RECT 142.46 0.74 142.87 13.49 ; 
        LAYER met1 ;
            RECT 0.18 0.59 0.59 20.29 ; 
            RECT 0.18 20.29 83.5 20.7 ; 
            RECT 1 0.18 83.5 0.59 ; 
            RECT 1.15 1.125 1.41 2.425 ; 
            RECT 1.15 8.04 1.41 19.15 ; 
            RECT 1.16 3.76 1.42 6.7 ; 
            RECT 1.56 6.01 1.82 6.7 ; 
            RECT 1.79 18.46 2.05 19.15 ; 
            RECT 1.96 3.76 2.22 6.7 ; 
            RECT 2.36 6.01 2.62 7.54 ; 
            RECT 2.43 8.04 2.69 19.15 ; 
            RECT 2.76 3.76 3.02 7.12 ; 
            RECT 3.07 18.46 3.33 19.99 ; 
            RECT 3.16 6.01 3.42 7.12 ; 
            RECT 3.56 3.76 3.82 7.12 ; 
            RECT 3.71 8.04 3.97 19.57 ; 
            RECT 4.35 18.46 4.61 19.99 ; 
            RECT 4.99 8.04 5.25 19.15 ; 
            RECT 5.63 18.46 5.89 19.15 ; 
            RECT 6.27 8.04 6.53 19.15 ; 
            RECT 11.29 1.735 11.55 2.425 ; 
            RECT 21.43 1.125 21.69 2.425 ; 
            RECT 31.57 1.735 31.83 3.265 ; 
            RECT 41.71 1.125 41.97 2.845 ; 
            RECT 51.85 1.735 52.11 3.265 ; 
            RECT 61.99 1.125 62.25 2.425 ; 
            RECT 72.13 1.735 72.39 2.425 ; 
            RECT 82.27 1.125 82.53 2.425 ; 
            RECT 83.09 0.59 83.5 20.29 ; 
            RECT 86.01 0.33 99.61 0.74 ; 
            RECT 86.01 0.74 86.42 14.135 ; 
            RECT 86.01 14.135 99.61 14.545 ; 
            RECT 86.98 1.305 87.24 12.155 ; 
            RECT 88.12 11.465 88.38 12.155 ; 
            RECT 89.26 1.305 89.52 12.155 ; 
            RECT 90.4 11.465 90.66 13.415 ; 
            RECT 91.54 1.305 91.8 12.575 ; 
            RECT 92.68 11.465 92.94 13.415 ; 
            RECT 93.82 1.305 94.08 12.155 ; 
            RECT 94.96 11.465 95.22 13.835 ; 
            RECT 96.1 1.305 96.36 12.995 ; 
            RECT 97.24 11.465 97.5 12.995 ; 
            RECT 98.38 1.305 98.64 12.995 ; 
            RECT 99.2 0.74 99.61 14.135 ; 
            RECT 102.27 0.33 142.87 0.74 ; 
            RECT 102.27 0.74 102.68 13.49 ; 
            RECT 102.27 13.49 142.87 13.9 ; 
            RECT 103.24 1.32 103.5 11.51 ; 
            RECT 103.88 10.82 104.14 11.51 ; 
            RECT 104.52 1.32 104.78 11.51 ; 
            RECT 105.16 10.82 105.42 12.77 ; 
            RECT 105.8 1.32 106.06 11.93 ; 
            RECT 106.44 10.82 106.7 13.19 ; 
            RECT 107.08 1.32 107.34 12.35 ; 
            RECT 107.72 10.82 107.98 13.19 ; 
            RECT 108.36 1.32 108.62 11.93 ; 
            RECT 109 10.82 109.26 12.77 ; 
            RECT 109.64 1.32 109.9 11.51 ; 
            RECT 110.28 10.82 110.54 12.77 ; 
            RECT 110.92 1.32 111.18 11.93 ; 
            RECT 111.56 10.82 111.82 13.19 ; 
            RECT 112.2 1.32 112.46 12.35 ; 
            RECT 112.84 10.82 113.1 13.19 ; 
            RECT 113.48 1.32 113.74 11.93 ; 
            RECT 114.12 10.82 114.38 12.77 ; 
            RECT 114.76 1.32 115.02 11.51 ; 
            RECT 115.4 10.82 115.66 12.77 ; 
            RECT 116.04 1.32 116.3 11.93 ; 
            RECT 116.68 10.82 116.94 13.19 ; 
            RECT 117.32 1.32 117.58 12.35 ; 
            RECT 117.96 10.82 118.22 13.19 ; 
            RECT 118.6 1.32 118.86 11.93 ; 
            RECT 119.24 10.82 119.5 12.77 ; 
            RECT 119.88 1.32 120.14 11.51 ; 
            RECT 120.52 10.82 120.78 12.77 ; 
            RECT 121.16 1.32 121.42 11.93 ; 
            RECT 121.8 10.82 122.06 13.19 ; 
            RECT 122.44 1.32 122.7 12.35 ; 
            RECT 123.08 10.82 123.34 13.19 ; 
            RECT 123.72 1.32 123.98 11.93 ; 
            RECT 124.36 10.82 124.62 12.77 ; 
            RECT 125 1.32 125.26 11.51 ; 
            RECT 125.64 10.82 125.9 12.77 ; 
            RECT 126.28 1.32 126.54 11.93 ; 
            RECT 126.92 10.82 127.18 13.19 ; 
            RECT 127.56 1.32 127.82 12.35 ; 
            RECT 128.2 10.82 128.46 13.19 ; 
            RECT 128.84 1.32 129.1 11.93 ; 
            RECT 129.48 10.82 129.74 12.77 ; 
            RECT 130.12 1.32 130.38 11.51 ; 
            RECT 130.76 10.82 131.02 12.77 ; 
            RECT 131.4 1.32 131.66 11.93 ; 
            RECT 132.04 10.82 132.3 13.19 ; 
            RECT 132.68 1.32 132.94 12.35 ; 
            RECT 133.32 10.82 133.58 13.19 ; 
            RECT 133.96 1.32 134.22 11.93 ; 
            RECT 134.6 10.82 134.86 12.77 ; 
            RECT 135.24 1.32 135.5 11.51 ; 
            RECT 135.88 10.82 136.14 12.77 ; 
            RECT 136.52 1.32 136.78 11.93 ; 
            RECT 137.16 10.82 137.42 13.19 ; 
            RECT 137.8 1.32 138.06 12.35 ; 
            RECT 138.44 10.82 138.7 13.19 ; 
            RECT 139.08 1.32 139.34 11.93 ; 
            RECT 139.72 10.82 139.98 12.77 ; 
            RECT 140.36 1.32 140.62 11.51 ; 
            RECT 141 10.82 141.26 11.51 ; 
            RECT 141.64 1.32 141.9 11.51 ; 
            RECT 142.46 0.74 142.87 13.49 ; 
        LAYER met2 ;
            RECT 1.44 2.135 82.56 2.395 ; 
            RECT 1.44 18.86 6.56 19.12 ; 
            RECT 1.45 6.41 2.25 6.67 ; 
            RECT 3.05 6.83 3.85 7.09 ; 
            RECT 3.36 19.7 4.64 19.96 ; 
            RECT 31.86 2.975 52.14 3.235 ; 
            RECT 86.055 11.865 86.95 12.125 ; 
            RECT 87.27 11.865 94.11 12.125 ; 
            RECT 90.69 13.125 92.97 13.385 ; 
            RECT 96.39 12.705 98.67 12.965 ; 
            RECT 102.315 11.64 105.77 11.9 ; 
            RECT 103.53 11.22 141.93 11.48 ; 
            RECT 105.45 12.48 140.01 12.74 ; 
            RECT 106.09 11.64 139.37 11.9 ; 
            RECT 106.73 12.9 138.73 13.16 ; 
            RECT 107.37 12.06 138.09 12.32 ; 
    END 
END mx2_devices 
END LIBRARY 

