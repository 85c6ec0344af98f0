# suitra generated this abstract from design/mx2_stage.toml; rebuild it with `make views`
VERSION 5.8 ; 
MACRO mx2_cap_array ; 
    CLASS BLOCK  ;
    FOREIGN mx2_cap_array 0 0 ;
    ORIGIN 0 0 ;
    SIZE 100.4 BY 89.04 ;
    PIN SUMP 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 87.04 2 89.04 ; 
        END 
    END SUMP 
    PIN SUMN 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 98.4 87.04 100.4 89.04 ; 
        END 
    END SUMN 
    PIN B1P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 6 2 6.6 ; 
        END 
    END B1P 
    PIN B2P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 4.8 2 5.4 ; 
        END 
    END B2P 
    PIN B3P 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 3.6 2 4.2 ; 
        END 
    END B3P 
    PIN B1N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 2.4 2 3 ; 
        END 
    END B1N 
    PIN B2N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 1.2 2 1.8 ; 
        END 
    END B2N 
    PIN B3N 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0 0 2 0.6 ; 
        END 
    END B3N 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 3.36 7.6 8.64 8.34 ; 
        END 
    END VSS 
    OBS 
        LAYER met1 ;
            RECT 10.5 6.1 10.9 71.64 ; 
            RECT 12.6 1.3 13 64.84 ; 
            RECT 18 4.9 18.4 78.44 ; 
            RECT 18.7 2.5 19.1 71.64 ; 
            RECT 24.8 4.9 25.2 71.64 ; 
            RECT 25.5 2.5 25.9 78.44 ; 
            RECT 30.9 6.1 31.3 78.44 ; 
            RECT 33 1.3 33.4 71.64 ; 
            RECT 37.7 6.1 38.1 71.64 ; 
            RECT 39.8 1.3 40.2 78.44 ; 
            RECT 45.2 4.9 45.6 78.44 ; 
            RECT 45.9 2.5 46.3 71.64 ; 
            RECT 47.3 3.7 47.7 51.24 ; 
            RECT 52 4.9 52.4 71.64 ; 
            RECT 52.7 2.5 53.1 78.44 ; 
            RECT 54.1 0.1 54.5 44.44 ; 
            RECT 58.1 6.1 58.5 78.44 ; 
            RECT 60.2 1.3 60.6 71.64 ; 
            RECT 64.9 6.1 65.3 71.64 ; 
            RECT 67 1.3 67.4 78.44 ; 
            RECT 72.4 4.9 72.8 78.44 ; 
            RECT 73.1 2.5 73.5 71.64 ; 
            RECT 79.2 4.9 79.6 71.64 ; 
            RECT 79.9 2.5 80.3 64.84 ; 
            RECT 85.3 6.1 85.7 64.84 ; 
            RECT 87.4 1.3 87.8 71.64 ; 
        LAYER met2 ;
            RECT 2 0 54.6 0.6 ; 
            RECT 2 1.2 87.9 1.8 ; 
            RECT 2 2.4 80.4 3 ; 
            RECT 2 3.6 47.8 4.2 ; 
            RECT 2 4.8 79.7 5.4 ; 
            RECT 2 6 85.8 6.6 ; 
            RECT 10.5 30.44 15.725 30.84 ; 
            RECT 10.5 44.04 15.725 44.44 ; 
            RECT 10.5 57.64 15.725 58.04 ; 
            RECT 10.5 71.24 15.725 71.64 ; 
            RECT 12.6 23.64 15.725 24.04 ; 
            RECT 12.6 37.24 15.725 37.64 ; 
            RECT 12.6 50.84 15.725 51.24 ; 
            RECT 12.6 64.44 15.725 64.84 ; 
            RECT 18 23.64 22.525 24.04 ; 
            RECT 18 37.24 22.525 37.64 ; 
            RECT 18 50.84 22.525 51.24 ; 
            RECT 18 64.44 22.525 64.84 ; 
            RECT 18 78.04 22.525 78.44 ; 
            RECT 18.7 30.44 22.525 30.84 ; 
            RECT 18.7 44.04 22.525 44.44 ; 
            RECT 18.7 57.64 22.525 58.04 ; 
            RECT 18.7 71.24 22.525 71.64 ; 
            RECT 24.8 16.84 29.325 17.24 ; 
            RECT 24.8 30.44 29.325 30.84 ; 
            RECT 24.8 44.04 29.325 44.44 ; 
            RECT 24.8 57.64 29.325 58.04 ; 
            RECT 24.8 71.24 29.325 71.64 ; 
            RECT 25.5 23.64 29.325 24.04 ; 
            RECT 25.5 37.24 29.325 37.64 ; 
            RECT 25.5 50.84 29.325 51.24 ; 
            RECT 25.5 64.44 29.325 64.84 ; 
            RECT 25.5 78.04 29.325 78.44 ; 
            RECT 30.9 23.64 36.125 24.04 ; 
            RECT 30.9 37.24 36.125 37.64 ; 
            RECT 30.9 50.84 36.125 51.24 ; 
            RECT 30.9 64.44 36.125 64.84 ; 
            RECT 30.9 78.04 36.125 78.44 ; 
            RECT 33 16.84 36.125 17.24 ; 
            RECT 33 30.44 36.125 30.84 ; 
            RECT 33 44.04 36.125 44.44 ; 
            RECT 33 57.64 36.125 58.04 ; 
            RECT 33 71.24 36.125 71.64 ; 
            RECT 37.7 16.84 42.925 17.24 ; 
            RECT 37.7 30.44 42.925 30.84 ; 
            RECT 37.7 44.04 42.925 44.44 ; 
            RECT 37.7 57.64 42.925 58.04 ; 
            RECT 37.7 71.24 42.925 71.64 ; 
            RECT 39.8 23.64 42.925 24.04 ; 
            RECT 39.8 37.24 42.925 37.64 ; 
            RECT 39.8 50.84 42.925 51.24 ; 
            RECT 39.8 64.44 42.925 64.84 ; 
            RECT 39.8 78.04 42.925 78.44 ; 
            RECT 45.2 23.64 49.725 24.04 ; 
            RECT 45.2 37.24 49.725 37.64 ; 
            RECT 45.2 64.44 49.725 64.84 ; 
            RECT 45.2 78.04 49.725 78.44 ; 
            RECT 45.9 16.84 49.725 17.24 ; 
            RECT 45.9 30.44 49.725 30.84 ; 
            RECT 45.9 44.04 49.725 44.44 ; 
            RECT 45.9 57.64 49.725 58.04 ; 
            RECT 45.9 71.24 49.725 71.64 ; 
            RECT 47.3 50.84 49.725 51.24 ; 
            RECT 52 16.84 56.525 17.24 ; 
            RECT 52 30.44 56.525 30.84 ; 
            RECT 52 57.64 56.525 58.04 ; 
            RECT 52 71.24 56.525 71.64 ; 
            RECT 52.7 23.64 56.525 24.04 ; 
            RECT 52.7 37.24 56.525 37.64 ; 
            RECT 52.7 50.84 56.525 51.24 ; 
            RECT 52.7 64.44 56.525 64.84 ; 
            RECT 52.7 78.04 56.525 78.44 ; 
            RECT 54.1 44.04 56.525 44.44 ; 
            RECT 58.1 23.64 63.325 24.04 ; 
            RECT 58.1 37.24 63.325 37.64 ; 
            RECT 58.1 50.84 63.325 51.24 ; 
            RECT 58.1 64.44 63.325 64.84 ; 
            RECT 58.1 78.04 63.325 78.44 ; 
            RECT 60.2 16.84 63.325 17.24 ; 
            RECT 60.2 30.44 63.325 30.84 ; 
            RECT 60.2 44.04 63.325 44.44 ; 
            RECT 60.2 57.64 63.325 58.04 ; 
            RECT 60.2 71.24 63.325 71.64 ; 
            RECT 64.9 16.84 70.125 17.24 ; 
            RECT 64.9 30.44 70.125 30.84 ; 
            RECT 64.9 44.04 70.125 44.44 ; 
            RECT 64.9 57.64 70.125 58.04 ; 
            RECT 64.9 71.24 70.125 71.64 ; 
            RECT 67 23.64 70.125 24.04 ; 
            RECT 67 37.24 70.125 37.64 ; 
            RECT 67 50.84 70.125 51.24 ; 
            RECT 67 64.44 70.125 64.84 ; 
            RECT 67 78.04 70.125 78.44 ; 
            RECT 72.4 23.64 76.925 24.04 ; 
            RECT 72.4 37.24 76.925 37.64 ; 
            RECT 72.4 50.84 76.925 51.24 ; 
            RECT 72.4 64.44 76.925 64.84 ; 
            RECT 72.4 78.04 76.925 78.44 ; 
            RECT 73.1 16.84 76.925 17.24 ; 
            RECT 73.1 30.44 76.925 30.84 ; 
            RECT 73.1 44.04 76.925 44.44 ; 
            RECT 73.1 57.64 76.925 58.04 ; 
            RECT 73.1 71.24 76.925 71.64 ; 
            RECT 79.2 16.84 83.725 17.24 ; 
            RECT 79.2 30.44 83.725 30.84 ; 
            RECT 79.2 44.04 83.725 44.44 ; 
            RECT 79.2 57.64 83.725 58.04 ; 
            RECT 79.2 71.24 83.725 71.64 ; 
            RECT 79.9 23.64 83.725 24.04 ; 
            RECT 79.9 37.24 83.725 37.64 ; 
            RECT 79.9 50.84 83.725 51.24 ; 
            RECT 79.9 64.44 83.725 64.84 ; 
            RECT 85.3 23.64 90.525 24.04 ; 
            RECT 85.3 37.24 90.525 37.64 ; 
            RECT 85.3 50.84 90.525 51.24 ; 
            RECT 85.3 64.44 90.525 64.84 ; 
            RECT 87.4 30.44 90.525 30.84 ; 
            RECT 87.4 44.04 90.525 44.44 ; 
            RECT 87.4 57.64 90.525 58.04 ; 
            RECT 87.4 71.24 90.525 71.64 ; 
        LAYER met3 ;
            RECT 2.9 9.94 3.5 10.54 ; 
            RECT 2.9 16.74 3.5 17.34 ; 
            RECT 2.9 23.54 3.5 24.14 ; 
            RECT 2.9 30.34 3.5 30.94 ; 
            RECT 2.9 37.14 3.5 37.74 ; 
            RECT 2.9 43.94 3.5 44.54 ; 
            RECT 2.9 50.74 3.5 51.34 ; 
            RECT 2.9 57.54 3.5 58.14 ; 
            RECT 2.9 64.34 3.5 64.94 ; 
            RECT 2.9 71.14 3.5 71.74 ; 
            RECT 2.9 77.94 3.5 78.54 ; 
            RECT 2.9 84.74 3.5 85.34 ; 
            RECT 3.36 8.34 8.64 12.88 ; 
            RECT 3.36 12.74 8.64 14.54 ; 
            RECT 3.36 14.4 8.64 19.68 ; 
            RECT 3.36 19.54 8.64 21.34 ; 
            RECT 3.36 21.2 8.64 26.48 ; 
            RECT 3.36 26.34 8.64 28.14 ; 
            RECT 3.36 28 8.64 33.28 ; 
            RECT 3.36 33.14 8.64 34.94 ; 
            RECT 3.36 34.8 8.64 40.08 ; 
            RECT 3.36 39.94 8.64 41.74 ; 
            RECT 3.36 41.6 8.64 46.88 ; 
            RECT 3.36 46.74 8.64 48.54 ; 
            RECT 3.36 48.4 8.64 53.68 ; 
            RECT 3.36 53.54 8.64 55.34 ; 
            RECT 3.36 55.2 8.64 60.48 ; 
            RECT 3.36 60.34 8.64 62.14 ; 
            RECT 3.36 62 8.64 67.28 ; 
            RECT 3.36 67.14 8.64 68.94 ; 
            RECT 3.36 68.8 8.64 74.08 ; 
            RECT 3.36 73.94 8.64 75.74 ; 
            RECT 3.36 75.6 8.64 80.88 ; 
            RECT 3.36 80.74 8.64 82.54 ; 
            RECT 3.36 82.4 8.64 87.68 ; 
            RECT 8.5 8.34 10.3 12.88 ; 
            RECT 8.5 12.74 10.3 14.54 ; 
            RECT 8.5 14.4 10.3 19.68 ; 
            RECT 8.5 75.6 10.3 80.88 ; 
            RECT 8.5 80.74 10.3 82.54 ; 
            RECT 8.5 82.4 10.3 87.68 ; 
            RECT 8.64 7.6 10.3 8.34 ; 
            RECT 9.7 9.94 10.3 10.54 ; 
            RECT 9.7 16.74 10.3 17.34 ; 
            RECT 9.7 77.94 10.3 78.54 ; 
            RECT 9.7 84.74 10.3 85.34 ; 
            RECT 10.16 7.6 15.44 12.88 ; 
            RECT 10.16 12.74 15.44 14.54 ; 
            RECT 10.16 14.4 15.44 19.68 ; 
            RECT 10.16 21.2 15.44 26.48 ; 
            RECT 10.16 28 15.44 33.28 ; 
            RECT 10.16 34.8 15.44 40.08 ; 
            RECT 10.16 41.6 15.44 46.88 ; 
            RECT 10.16 48.4 15.44 53.68 ; 
            RECT 10.16 55.2 15.44 60.48 ; 
            RECT 10.16 62 15.44 67.28 ; 
            RECT 10.16 68.8 15.44 74.08 ; 
            RECT 10.16 75.6 15.44 80.88 ; 
            RECT 10.16 80.74 15.44 82.54 ; 
            RECT 10.16 82.4 15.44 87.68 ; 
            RECT 15.3 7.6 17.1 12.88 ; 
            RECT 15.3 12.74 17.1 14.54 ; 
            RECT 15.3 14.4 17.1 19.68 ; 
            RECT 15.3 23.655 15.725 24.025 ; 
            RECT 15.3 30.455 15.725 30.825 ; 
            RECT 15.3 37.255 15.725 37.625 ; 
            RECT 15.3 44.055 15.725 44.425 ; 
            RECT 15.3 50.855 15.725 51.225 ; 
            RECT 15.3 57.655 15.725 58.025 ; 
            RECT 15.3 64.455 15.725 64.825 ; 
            RECT 15.3 71.255 15.725 71.625 ; 
            RECT 15.3 82.4 17.1 87.68 ; 
            RECT 16.5 9.94 17.1 10.54 ; 
            RECT 16.5 16.74 17.1 17.34 ; 
            RECT 16.5 84.74 17.1 85.34 ; 
            RECT 16.96 7.6 22.24 12.88 ; 
            RECT 16.96 12.74 22.24 14.54 ; 
            RECT 16.96 14.4 22.24 19.68 ; 
            RECT 16.96 21.2 22.24 26.48 ; 
            RECT 16.96 28 22.24 33.28 ; 
            RECT 16.96 34.8 22.24 40.08 ; 
            RECT 16.96 41.6 22.24 46.88 ; 
            RECT 16.96 48.4 22.24 53.68 ; 
            RECT 16.96 55.2 22.24 60.48 ; 
            RECT 16.96 62 22.24 67.28 ; 
            RECT 16.96 68.8 22.24 74.08 ; 
            RECT 16.96 75.6 22.24 80.88 ; 
            RECT 16.96 82.4 22.24 87.68 ; 
            RECT 22.1 7.6 23.9 12.88 ; 
            RECT 22.1 23.655 22.525 24.025 ; 
            RECT 22.1 30.455 22.525 30.825 ; 
            RECT 22.1 37.255 22.525 37.625 ; 
            RECT 22.1 44.055 22.525 44.425 ; 
            RECT 22.1 50.855 22.525 51.225 ; 
            RECT 22.1 57.655 22.525 58.025 ; 
            RECT 22.1 64.455 22.525 64.825 ; 
            RECT 22.1 71.255 22.525 71.625 ; 
            RECT 22.1 78.055 22.525 78.425 ; 
            RECT 22.1 82.4 23.9 87.68 ; 
            RECT 23.3 9.94 23.9 10.54 ; 
            RECT 23.3 84.74 23.9 85.34 ; 
            RECT 23.76 7.6 29.04 12.88 ; 
            RECT 23.76 14.4 29.04 19.68 ; 
            RECT 23.76 21.2 29.04 26.48 ; 
            RECT 23.76 28 29.04 33.28 ; 
            RECT 23.76 34.8 29.04 40.08 ; 
            RECT 23.76 41.6 29.04 46.88 ; 
            RECT 23.76 48.4 29.04 53.68 ; 
            RECT 23.76 55.2 29.04 60.48 ; 
            RECT 23.76 62 29.04 67.28 ; 
            RECT 23.76 68.8 29.04 74.08 ; 
            RECT 23.76 75.6 29.04 80.88 ; 
            RECT 23.76 82.4 29.04 87.68 ; 
            RECT 28.9 7.6 30.7 12.88 ; 
            RECT 28.9 16.855 29.325 17.225 ; 
            RECT 28.9 23.655 29.325 24.025 ; 
            RECT 28.9 30.455 29.325 30.825 ; 
            RECT 28.9 37.255 29.325 37.625 ; 
            RECT 28.9 44.055 29.325 44.425 ; 
            RECT 28.9 50.855 29.325 51.225 ; 
            RECT 28.9 57.655 29.325 58.025 ; 
            RECT 28.9 64.455 29.325 64.825 ; 
            RECT 28.9 71.255 29.325 71.625 ; 
            RECT 28.9 78.055 29.325 78.425 ; 
            RECT 28.9 82.4 30.7 87.68 ; 
            RECT 30.1 9.94 30.7 10.54 ; 
            RECT 30.1 84.74 30.7 85.34 ; 
            RECT 30.56 7.6 35.84 12.88 ; 
            RECT 30.56 14.4 35.84 19.68 ; 
            RECT 30.56 21.2 35.84 26.48 ; 
            RECT 30.56 28 35.84 33.28 ; 
            RECT 30.56 34.8 35.84 40.08 ; 
            RECT 30.56 41.6 35.84 46.88 ; 
            RECT 30.56 48.4 35.84 53.68 ; 
            RECT 30.56 55.2 35.84 60.48 ; 
            RECT 30.56 62 35.84 67.28 ; 
            RECT 30.56 68.8 35.84 74.08 ; 
            RECT 30.56 75.6 35.84 80.88 ; 
            RECT 30.56 82.4 35.84 87.68 ; 
            RECT 35.7 7.6 37.5 12.88 ; 
            RECT 35.7 16.855 36.125 17.225 ; 
            RECT 35.7 23.655 36.125 24.025 ; 
            RECT 35.7 30.455 36.125 30.825 ; 
            RECT 35.7 37.255 36.125 37.625 ; 
            RECT 35.7 44.055 36.125 44.425 ; 
            RECT 35.7 50.855 36.125 51.225 ; 
            RECT 35.7 57.655 36.125 58.025 ; 
            RECT 35.7 64.455 36.125 64.825 ; 
            RECT 35.7 71.255 36.125 71.625 ; 
            RECT 35.7 78.055 36.125 78.425 ; 
            RECT 35.7 82.4 37.5 87.68 ; 
            RECT 36.9 9.94 37.5 10.54 ; 
            RECT 36.9 84.74 37.5 85.34 ; 
            RECT 37.36 7.6 42.64 12.88 ; 
            RECT 37.36 14.4 42.64 19.68 ; 
            RECT 37.36 21.2 42.64 26.48 ; 
            RECT 37.36 28 42.64 33.28 ; 
            RECT 37.36 34.8 42.64 40.08 ; 
            RECT 37.36 41.6 42.64 46.88 ; 
            RECT 37.36 48.4 42.64 53.68 ; 
            RECT 37.36 55.2 42.64 60.48 ; 
            RECT 37.36 62 42.64 67.28 ; 
            RECT 37.36 68.8 42.64 74.08 ; 
            RECT 37.36 75.6 42.64 80.88 ; 
            RECT 37.36 82.4 42.64 87.68 ; 
            RECT 42.5 7.6 44.3 12.88 ; 
            RECT 42.5 16.855 42.925 17.225 ; 
            RECT 42.5 23.655 42.925 24.025 ; 
            RECT 42.5 30.455 42.925 30.825 ; 
            RECT 42.5 37.255 42.925 37.625 ; 
            RECT 42.5 44.055 42.925 44.425 ; 
            RECT 42.5 50.855 42.925 51.225 ; 
            RECT 42.5 57.655 42.925 58.025 ; 
            RECT 42.5 64.455 42.925 64.825 ; 
            RECT 42.5 71.255 42.925 71.625 ; 
            RECT 42.5 78.055 42.925 78.425 ; 
            RECT 42.5 82.4 44.3 87.68 ; 
            RECT 43.7 9.94 44.3 10.54 ; 
            RECT 43.7 84.74 44.3 85.34 ; 
            RECT 44.16 7.6 49.44 12.88 ; 
            RECT 44.16 14.4 49.44 19.68 ; 
            RECT 44.16 21.2 49.44 26.48 ; 
            RECT 44.16 28 49.44 33.28 ; 
            RECT 44.16 34.8 49.44 40.08 ; 
            RECT 44.16 41.6 49.44 46.88 ; 
            RECT 44.16 48.4 49.44 53.68 ; 
            RECT 44.16 55.2 49.44 60.48 ; 
            RECT 44.16 62 49.44 67.28 ; 
            RECT 44.16 68.8 49.44 74.08 ; 
            RECT 44.16 75.6 49.44 80.88 ; 
            RECT 44.16 82.4 49.44 87.68 ; 
            RECT 49.3 7.6 51.1 12.88 ; 
            RECT 49.3 16.855 49.725 17.225 ; 
            RECT 49.3 23.655 49.725 24.025 ; 
            RECT 49.3 30.455 49.725 30.825 ; 
            RECT 49.3 37.255 49.725 37.625 ; 
            RECT 49.3 44.055 49.725 44.425 ; 
            RECT 49.3 50.855 49.725 51.225 ; 
            RECT 49.3 57.655 49.725 58.025 ; 
            RECT 49.3 64.455 49.725 64.825 ; 
            RECT 49.3 71.255 49.725 71.625 ; 
            RECT 49.3 78.055 49.725 78.425 ; 
            RECT 49.3 82.4 51.1 87.68 ; 
            RECT 50.5 9.94 51.1 10.54 ; 
            RECT 50.5 84.74 51.1 85.34 ; 
            RECT 50.96 7.6 56.24 12.88 ; 
            RECT 50.96 14.4 56.24 19.68 ; 
            RECT 50.96 21.2 56.24 26.48 ; 
            RECT 50.96 28 56.24 33.28 ; 
            RECT 50.96 34.8 56.24 40.08 ; 
            RECT 50.96 41.6 56.24 46.88 ; 
            RECT 50.96 48.4 56.24 53.68 ; 
            RECT 50.96 55.2 56.24 60.48 ; 
            RECT 50.96 62 56.24 67.28 ; 
            RECT 50.96 68.8 56.24 74.08 ; 
            RECT 50.96 75.6 56.24 80.88 ; 
            RECT 50.96 82.4 56.24 87.68 ; 
            RECT 56.1 7.6 57.9 12.88 ; 
            RECT 56.1 16.855 56.525 17.225 ; 
            RECT 56.1 23.655 56.525 24.025 ; 
            RECT 56.1 30.455 56.525 30.825 ; 
            RECT 56.1 37.255 56.525 37.625 ; 
            RECT 56.1 44.055 56.525 44.425 ; 
            RECT 56.1 50.855 56.525 51.225 ; 
            RECT 56.1 57.655 56.525 58.025 ; 
            RECT 56.1 64.455 56.525 64.825 ; 
            RECT 56.1 71.255 56.525 71.625 ; 
            RECT 56.1 78.055 56.525 78.425 ; 
            RECT 56.1 82.4 57.9 87.68 ; 
            RECT 57.3 9.94 57.9 10.54 ; 
            RECT 57.3 84.74 57.9 85.34 ; 
            RECT 57.76 7.6 63.04 12.88 ; 
            RECT 57.76 14.4 63.04 19.68 ; 
            RECT 57.76 21.2 63.04 26.48 ; 
            RECT 57.76 28 63.04 33.28 ; 
            RECT 57.76 34.8 63.04 40.08 ; 
            RECT 57.76 41.6 63.04 46.88 ; 
            RECT 57.76 48.4 63.04 53.68 ; 
            RECT 57.76 55.2 63.04 60.48 ; 
            RECT 57.76 62 63.04 67.28 ; 
            RECT 57.76 68.8 63.04 74.08 ; 
            RECT 57.76 75.6 63.04 80.88 ; 
            RECT 57.76 82.4 63.04 87.68 ; 
            RECT 62.9 7.6 64.7 12.88 ; 
            RECT 62.9 16.855 63.325 17.225 ; 
            RECT 62.9 23.655 63.325 24.025 ; 
            RECT 62.9 30.455 63.325 30.825 ; 
            RECT 62.9 37.255 63.325 37.625 ; 
            RECT 62.9 44.055 63.325 44.425 ; 
            RECT 62.9 50.855 63.325 51.225 ; 
            RECT 62.9 57.655 63.325 58.025 ; 
            RECT 62.9 64.455 63.325 64.825 ; 
            RECT 62.9 71.255 63.325 71.625 ; 
            RECT 62.9 78.055 63.325 78.425 ; 
            RECT 62.9 82.4 64.7 87.68 ; 
            RECT 64.1 9.94 64.7 10.54 ; 
            RECT 64.1 84.74 64.7 85.34 ; 
            RECT 64.56 7.6 69.84 12.88 ; 
            RECT 64.56 14.4 69.84 19.68 ; 
            RECT 64.56 21.2 69.84 26.48 ; 
            RECT 64.56 28 69.84 33.28 ; 
            RECT 64.56 34.8 69.84 40.08 ; 
            RECT 64.56 41.6 69.84 46.88 ; 
            RECT 64.56 48.4 69.84 53.68 ; 
            RECT 64.56 55.2 69.84 60.48 ; 
            RECT 64.56 62 69.84 67.28 ; 
            RECT 64.56 68.8 69.84 74.08 ; 
            RECT 64.56 75.6 69.84 80.88 ; 
            RECT 64.56 82.4 69.84 87.68 ; 
            RECT 69.7 7.6 71.5 12.88 ; 
            RECT 69.7 16.855 70.125 17.225 ; 
            RECT 69.7 23.655 70.125 24.025 ; 
            RECT 69.7 30.455 70.125 30.825 ; 
            RECT 69.7 37.255 70.125 37.625 ; 
            RECT 69.7 44.055 70.125 44.425 ; 
            RECT 69.7 50.855 70.125 51.225 ; 
            RECT 69.7 57.655 70.125 58.025 ; 
            RECT 69.7 64.455 70.125 64.825 ; 
            RECT 69.7 71.255 70.125 71.625 ; 
            RECT 69.7 78.055 70.125 78.425 ; 
            RECT 69.7 82.4 71.5 87.68 ; 
            RECT 70.9 9.94 71.5 10.54 ; 
            RECT 70.9 84.74 71.5 85.34 ; 
            RECT 71.36 7.6 76.64 12.88 ; 
            RECT 71.36 14.4 76.64 19.68 ; 
            RECT 71.36 21.2 76.64 26.48 ; 
            RECT 71.36 28 76.64 33.28 ; 
            RECT 71.36 34.8 76.64 40.08 ; 
            RECT 71.36 41.6 76.64 46.88 ; 
            RECT 71.36 48.4 76.64 53.68 ; 
            RECT 71.36 55.2 76.64 60.48 ; 
            RECT 71.36 62 76.64 67.28 ; 
            RECT 71.36 68.8 76.64 74.08 ; 
            RECT 71.36 75.6 76.64 80.88 ; 
            RECT 71.36 82.4 76.64 87.68 ; 
            RECT 76.5 7.6 78.3 12.88 ; 
            RECT 76.5 16.855 76.925 17.225 ; 
            RECT 76.5 23.655 76.925 24.025 ; 
            RECT 76.5 30.455 76.925 30.825 ; 
            RECT 76.5 37.255 76.925 37.625 ; 
            RECT 76.5 44.055 76.925 44.425 ; 
            RECT 76.5 50.855 76.925 51.225 ; 
            RECT 76.5 57.655 76.925 58.025 ; 
            RECT 76.5 64.455 76.925 64.825 ; 
            RECT 76.5 71.255 76.925 71.625 ; 
            RECT 76.5 78.055 76.925 78.425 ; 
            RECT 76.5 82.4 78.3 87.68 ; 
            RECT 77.7 9.94 78.3 10.54 ; 
            RECT 77.7 84.74 78.3 85.34 ; 
            RECT 78.16 7.6 83.44 12.88 ; 
            RECT 78.16 14.4 83.44 19.68 ; 
            RECT 78.16 21.2 83.44 26.48 ; 
            RECT 78.16 28 83.44 33.28 ; 
            RECT 78.16 34.8 83.44 40.08 ; 
            RECT 78.16 41.6 83.44 46.88 ; 
            RECT 78.16 48.4 83.44 53.68 ; 
            RECT 78.16 55.2 83.44 60.48 ; 
            RECT 78.16 62 83.44 67.28 ; 
            RECT 78.16 68.8 83.44 74.08 ; 
            RECT 78.16 75.6 83.44 80.88 ; 
            RECT 78.16 80.74 83.44 82.54 ; 
            RECT 78.16 82.4 83.44 87.68 ; 
            RECT 83.3 7.6 85.1 12.88 ; 
            RECT 83.3 16.855 83.725 17.225 ; 
            RECT 83.3 23.655 83.725 24.025 ; 
            RECT 83.3 30.455 83.725 30.825 ; 
            RECT 83.3 37.255 83.725 37.625 ; 
            RECT 83.3 44.055 83.725 44.425 ; 
            RECT 83.3 50.855 83.725 51.225 ; 
            RECT 83.3 57.655 83.725 58.025 ; 
            RECT 83.3 64.455 83.725 64.825 ; 
            RECT 83.3 71.255 83.725 71.625 ; 
            RECT 83.3 75.6 85.1 80.88 ; 
            RECT 83.3 77.94 83.9 78.54 ; 
            RECT 83.3 80.74 85.1 82.54 ; 
            RECT 83.3 82.4 85.1 87.68 ; 
            RECT 84.5 9.94 85.1 10.54 ; 
            RECT 84.5 77.94 85.1 78.54 ; 
            RECT 84.5 84.74 85.1 85.34 ; 
            RECT 84.96 7.6 90.24 12.88 ; 
            RECT 84.96 12.74 90.24 14.54 ; 
            RECT 84.96 14.4 90.24 19.68 ; 
            RECT 84.96 21.2 90.24 26.48 ; 
            RECT 84.96 28 90.24 33.28 ; 
            RECT 84.96 34.8 90.24 40.08 ; 
            RECT 84.96 41.6 90.24 46.88 ; 
            RECT 84.96 48.4 90.24 53.68 ; 
            RECT 84.96 55.2 90.24 60.48 ; 
            RECT 84.96 62 90.24 67.28 ; 
            RECT 84.96 68.8 90.24 74.08 ; 
            RECT 84.96 75.6 90.24 80.88 ; 
            RECT 84.96 80.74 90.24 82.54 ; 
            RECT 84.96 82.4 90.24 87.68 ; 
            RECT 90.1 7.6 91.9 12.88 ; 
            RECT 90.1 12.74 91.9 14.54 ; 
            RECT 90.1 14.4 91.9 19.68 ; 
            RECT 90.1 16.74 90.7 17.34 ; 
            RECT 90.1 23.655 90.525 24.025 ; 
            RECT 90.1 30.455 90.525 30.825 ; 
            RECT 90.1 37.255 90.525 37.625 ; 
            RECT 90.1 44.055 90.525 44.425 ; 
            RECT 90.1 50.855 90.525 51.225 ; 
            RECT 90.1 57.655 90.525 58.025 ; 
            RECT 90.1 64.455 90.525 64.825 ; 
            RECT 90.1 71.255 90.525 71.625 ; 
            RECT 90.1 75.6 91.9 80.88 ; 
            RECT 90.1 80.74 91.9 82.54 ; 
            RECT 90.1 82.4 91.9 87.68 ; 
            RECT 91.3 9.94 91.9 10.54 ; 
            RECT 91.3 16.74 91.9 17.34 ; 
            RECT 91.3 77.94 91.9 78.54 ; 
            RECT 91.3 84.74 91.9 85.34 ; 
            RECT 91.76 7.6 97.04 12.88 ; 
            RECT 91.76 12.74 97.04 14.54 ; 
            RECT 91.76 14.4 97.04 19.68 ; 
            RECT 91.76 19.54 97.04 21.34 ; 
            RECT 91.76 21.2 97.04 26.48 ; 
            RECT 91.76 26.34 97.04 28.14 ; 
            RECT 91.76 28 97.04 33.28 ; 
            RECT 91.76 33.14 97.04 34.94 ; 
            RECT 91.76 34.8 97.04 40.08 ; 
            RECT 91.76 39.94 97.04 41.74 ; 
            RECT 91.76 41.6 97.04 46.88 ; 
            RECT 91.76 46.74 97.04 48.54 ; 
            RECT 91.76 48.4 97.04 53.68 ; 
            RECT 91.76 53.54 97.04 55.34 ; 
            RECT 91.76 55.2 97.04 60.48 ; 
            RECT 91.76 60.34 97.04 62.14 ; 
            RECT 91.76 62 97.04 67.28 ; 
            RECT 91.76 67.14 97.04 68.94 ; 
            RECT 91.76 68.8 97.04 74.08 ; 
            RECT 91.76 73.94 97.04 75.74 ; 
            RECT 91.76 75.6 97.04 80.88 ; 
            RECT 91.76 80.74 97.04 82.54 ; 
            RECT 91.76 82.4 97.04 87.68 ; 
            RECT 96.9 23.54 97.5 24.14 ; 
            RECT 96.9 30.34 97.5 30.94 ; 
            RECT 96.9 37.14 97.5 37.74 ; 
            RECT 96.9 43.94 97.5 44.54 ; 
            RECT 96.9 50.74 97.5 51.34 ; 
            RECT 96.9 57.54 97.5 58.14 ; 
            RECT 96.9 64.34 97.5 64.94 ; 
            RECT 96.9 71.14 97.5 71.74 ; 
        LAYER met4 ;
            RECT 0 20.14 2 87.04 ; 
            RECT 0 20.14 89.7 20.74 ; 
            RECT 0 33.74 89.7 34.34 ; 
            RECT 0 47.34 89.7 47.94 ; 
            RECT 0 60.94 89.7 61.54 ; 
            RECT 0 74.54 82.9 75.14 ; 
            RECT 2.96 9.94 4.04 10.54 ; 
            RECT 2.96 16.74 4.04 17.34 ; 
            RECT 2.96 23.54 4.04 24.14 ; 
            RECT 2.96 30.34 4.04 30.94 ; 
            RECT 2.96 37.14 4.04 37.74 ; 
            RECT 2.96 43.94 4.04 44.54 ; 
            RECT 2.96 50.74 4.04 51.34 ; 
            RECT 2.96 57.54 4.04 58.14 ; 
            RECT 2.96 64.34 4.04 64.94 ; 
            RECT 2.96 71.14 4.04 71.74 ; 
            RECT 2.96 77.94 4.04 78.54 ; 
            RECT 2.96 84.74 4.04 85.34 ; 
            RECT 9.76 9.94 10.84 10.54 ; 
            RECT 9.76 16.74 10.84 17.34 ; 
            RECT 9.76 77.94 10.84 78.54 ; 
            RECT 9.76 84.74 10.84 85.34 ; 
            RECT 14.1 23.04 14.9 27.24 ; 
            RECT 14.1 26.94 100.4 27.54 ; 
            RECT 14.1 29.84 14.9 34.04 ; 
            RECT 14.1 36.64 14.9 40.84 ; 
            RECT 14.1 40.54 100.4 41.14 ; 
            RECT 14.1 43.44 14.9 47.64 ; 
            RECT 14.1 50.24 14.9 54.44 ; 
            RECT 14.1 54.14 100.4 54.74 ; 
            RECT 14.1 57.04 14.9 61.24 ; 
            RECT 14.1 63.84 14.9 68.04 ; 
            RECT 14.1 67.74 100.4 68.34 ; 
            RECT 14.1 70.64 14.9 74.84 ; 
            RECT 16.56 9.94 17.64 10.54 ; 
            RECT 16.56 16.74 17.64 17.34 ; 
            RECT 16.56 84.74 17.64 85.34 ; 
            RECT 20.9 20.44 21.7 24.64 ; 
            RECT 20.9 27.24 21.7 31.44 ; 
            RECT 20.9 34.04 21.7 38.24 ; 
            RECT 20.9 40.84 21.7 45.04 ; 
            RECT 20.9 47.64 21.7 51.84 ; 
            RECT 20.9 54.44 21.7 58.64 ; 
            RECT 20.9 61.24 21.7 65.44 ; 
            RECT 20.9 68.04 21.7 72.24 ; 
            RECT 20.9 74.84 21.7 79.04 ; 
            RECT 23.36 9.94 24.44 10.54 ; 
            RECT 23.36 84.74 24.44 85.34 ; 
            RECT 27.7 16.24 28.5 20.44 ; 
            RECT 27.7 23.04 28.5 27.24 ; 
            RECT 27.7 29.84 28.5 34.04 ; 
            RECT 27.7 36.64 28.5 40.84 ; 
            RECT 27.7 43.44 28.5 47.64 ; 
            RECT 27.7 50.24 28.5 54.44 ; 
            RECT 27.7 57.04 28.5 61.24 ; 
            RECT 27.7 63.84 28.5 68.04 ; 
            RECT 27.7 70.64 28.5 74.84 ; 
            RECT 27.7 77.44 28.5 81.64 ; 
            RECT 27.7 81.34 100.4 81.94 ; 
            RECT 30.16 9.94 31.24 10.54 ; 
            RECT 30.16 84.74 31.24 85.34 ; 
            RECT 34.5 13.34 100.4 13.94 ; 
            RECT 34.5 13.64 35.3 17.84 ; 
            RECT 34.5 20.44 35.3 24.64 ; 
            RECT 34.5 27.24 35.3 31.44 ; 
            RECT 34.5 34.04 35.3 38.24 ; 
            RECT 34.5 40.84 35.3 45.04 ; 
            RECT 34.5 47.64 35.3 51.84 ; 
            RECT 34.5 54.44 35.3 58.64 ; 
            RECT 34.5 61.24 35.3 65.44 ; 
            RECT 34.5 68.04 35.3 72.24 ; 
            RECT 34.5 74.84 35.3 79.04 ; 
            RECT 36.96 9.94 38.04 10.54 ; 
            RECT 36.96 84.74 38.04 85.34 ; 
            RECT 41.3 16.24 42.1 20.44 ; 
            RECT 41.3 23.04 42.1 27.24 ; 
            RECT 41.3 29.84 42.1 34.04 ; 
            RECT 41.3 36.64 42.1 40.84 ; 
            RECT 41.3 43.44 42.1 47.64 ; 
            RECT 41.3 50.24 42.1 54.44 ; 
            RECT 41.3 57.04 42.1 61.24 ; 
            RECT 41.3 63.84 42.1 68.04 ; 
            RECT 41.3 70.64 42.1 74.84 ; 
            RECT 41.3 77.44 42.1 81.64 ; 
            RECT 43.76 9.94 44.84 10.54 ; 
            RECT 43.76 84.74 44.84 85.34 ; 
            RECT 48.1 13.64 48.9 17.84 ; 
            RECT 48.1 20.44 48.9 24.64 ; 
            RECT 48.1 27.24 48.9 31.44 ; 
            RECT 48.1 34.04 48.9 38.24 ; 
            RECT 48.1 40.84 48.9 45.04 ; 
            RECT 48.1 47.64 48.9 51.84 ; 
            RECT 48.1 54.44 48.9 58.64 ; 
            RECT 48.1 61.24 48.9 65.44 ; 
            RECT 48.1 68.04 48.9 72.24 ; 
            RECT 48.1 74.84 48.9 79.04 ; 
            RECT 50.56 9.94 51.64 10.54 ; 
            RECT 50.56 84.74 51.64 85.34 ; 
            RECT 54.9 16.24 55.7 20.44 ; 
            RECT 54.9 23.04 55.7 27.24 ; 
            RECT 54.9 29.84 55.7 34.04 ; 
            RECT 54.9 36.64 55.7 40.84 ; 
            RECT 54.9 40.84 55.7 45.04 ; 
            RECT 54.9 50.24 55.7 54.44 ; 
            RECT 54.9 57.04 55.7 61.24 ; 
            RECT 54.9 63.84 55.7 68.04 ; 
            RECT 54.9 70.64 55.7 74.84 ; 
            RECT 54.9 77.44 55.7 81.64 ; 
            RECT 57.36 9.94 58.44 10.54 ; 
            RECT 57.36 84.74 58.44 85.34 ; 
            RECT 61.7 13.64 62.5 17.84 ; 
            RECT 61.7 20.44 62.5 24.64 ; 
            RECT 61.7 27.24 62.5 31.44 ; 
            RECT 61.7 34.04 62.5 38.24 ; 
            RECT 61.7 40.84 62.5 45.04 ; 
            RECT 61.7 47.64 62.5 51.84 ; 
            RECT 61.7 54.44 62.5 58.64 ; 
            RECT 61.7 61.24 62.5 65.44 ; 
            RECT 61.7 68.04 62.5 72.24 ; 
            RECT 61.7 74.84 62.5 79.04 ; 
            RECT 64.16 9.94 65.24 10.54 ; 
            RECT 64.16 84.74 65.24 85.34 ; 
            RECT 68.5 16.24 69.3 20.44 ; 
            RECT 68.5 23.04 69.3 27.24 ; 
            RECT 68.5 29.84 69.3 34.04 ; 
            RECT 68.5 36.64 69.3 40.84 ; 
            RECT 68.5 43.44 69.3 47.64 ; 
            RECT 68.5 50.24 69.3 54.44 ; 
            RECT 68.5 57.04 69.3 61.24 ; 
            RECT 68.5 63.84 69.3 68.04 ; 
            RECT 68.5 70.64 69.3 74.84 ; 
            RECT 68.5 77.44 69.3 81.64 ; 
            RECT 70.96 9.94 72.04 10.54 ; 
            RECT 70.96 84.74 72.04 85.34 ; 
            RECT 75.3 13.64 76.1 17.84 ; 
            RECT 75.3 20.44 76.1 24.64 ; 
            RECT 75.3 27.24 76.1 31.44 ; 
            RECT 75.3 34.04 76.1 38.24 ; 
            RECT 75.3 40.84 76.1 45.04 ; 
            RECT 75.3 47.64 76.1 51.84 ; 
            RECT 75.3 54.44 76.1 58.64 ; 
            RECT 75.3 61.24 76.1 65.44 ; 
            RECT 75.3 68.04 76.1 72.24 ; 
            RECT 75.3 74.84 76.1 79.04 ; 
            RECT 77.76 9.94 78.84 10.54 ; 
            RECT 77.76 84.74 78.84 85.34 ; 
            RECT 82.1 16.24 82.9 20.44 ; 
            RECT 82.1 23.04 82.9 27.24 ; 
            RECT 82.1 29.84 82.9 34.04 ; 
            RECT 82.1 36.64 82.9 40.84 ; 
            RECT 82.1 43.44 82.9 47.64 ; 
            RECT 82.1 50.24 82.9 54.44 ; 
            RECT 82.1 57.04 82.9 61.24 ; 
            RECT 82.1 63.84 82.9 68.04 ; 
            RECT 82.1 70.64 82.9 74.84 ; 
            RECT 82.76 77.94 83.84 78.54 ; 
            RECT 84.56 9.94 85.64 10.54 ; 
            RECT 84.56 77.94 85.64 78.54 ; 
            RECT 84.56 84.74 85.64 85.34 ; 
            RECT 88.9 20.44 89.7 24.64 ; 
            RECT 88.9 27.24 89.7 31.44 ; 
            RECT 88.9 34.04 89.7 38.24 ; 
            RECT 88.9 40.84 89.7 45.04 ; 
            RECT 88.9 47.64 89.7 51.84 ; 
            RECT 88.9 54.44 89.7 58.64 ; 
            RECT 88.9 61.24 89.7 65.44 ; 
            RECT 88.9 68.04 89.7 72.24 ; 
            RECT 89.56 16.74 90.64 17.34 ; 
            RECT 91.36 9.94 92.44 10.54 ; 
            RECT 91.36 16.74 92.44 17.34 ; 
            RECT 91.36 77.94 92.44 78.54 ; 
            RECT 91.36 84.74 92.44 85.34 ; 
            RECT 96.36 23.54 97.44 24.14 ; 
            RECT 96.36 30.34 97.44 30.94 ; 
            RECT 96.36 37.14 97.44 37.74 ; 
            RECT 96.36 43.94 97.44 44.54 ; 
            RECT 96.36 50.74 97.44 51.34 ; 
            RECT 96.36 57.54 97.44 58.14 ; 
            RECT 96.36 64.34 97.44 64.94 ; 
            RECT 96.36 71.14 97.44 71.74 ; 
            RECT 98.4 13.34 100.4 87.04 ; 
    END 
END mx2_cap_array 
END LIBRARY 

