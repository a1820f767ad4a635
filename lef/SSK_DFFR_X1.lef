# SSK_DFFR_X1, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO SSK_DFFR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN SSK_DFFR_X1 0 0 ;
  SIZE 39.36 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.065 2.44 9.4 2.6 ;
        RECT 9.4 2.44 9.56 2.86 ;
        RECT 12.665 2.44 12.925 2.6 ;
        RECT 5.065 2.6 5.225 3.44 ;
        RECT 12.715 2.6 12.875 3.02 ;
        RECT 9.4 2.86 12.715 3.02 ;
        RECT 12.205 3.02 12.365 4.54 ;
        RECT 4.555 3.28 5.065 3.44 ;
        RECT 4.555 3.44 4.715 4.12 ;
        RECT 3.28 4.12 3.44 4.475 ;
        RECT 3.44 4.12 4.765 4.28 ;
        RECT 2.77 4.475 2.93 4.96 ;
        RECT 2.93 4.475 3.44 4.765 ;
        RECT 12.155 4.54 12.415 4.7 ;
        RECT 2.465 4.96 2.93 5.12 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.285 1.955 16.955 2.245 ;
    END
  END D
  PIN RB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.565 2.86 30.725 3.28 ;
        RECT 30.725 2.86 34.855 3.02 ;
        RECT 27.76 3.215 28.43 3.28 ;
        RECT 27.76 3.28 27.92 3.7 ;
        RECT 27.92 3.28 28.43 3.505 ;
        RECT 28.43 3.28 30.725 3.44 ;
        RECT 27.71 3.7 27.97 3.86 ;
    END
  END RB
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 6.64 39.27 6.8 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.76 39.27 0.92 ;
    END
  END SB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 38.98 1.125 39.14 4.96 ;
        RECT 37.45 4.895 38.12 4.96 ;
        RECT 37.45 4.96 38.12 5.185 ;
        RECT 38.12 4.96 39.14 5.12 ;
        RECT 37.45 5.185 37.61 6.435 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.19 6.995 1.45 7.41 ;
        RECT 3.74 6.995 4 7.41 ;
        RECT 6.8 6.995 7.06 7.41 ;
        RECT 9.35 6.995 9.61 7.41 ;
        RECT 11.39 6.995 11.65 7.41 ;
        RECT 12.41 6.995 12.67 7.41 ;
        RECT 14.96 6.995 15.22 7.41 ;
        RECT 17 6.995 17.26 7.41 ;
        RECT 19.55 6.995 19.81 7.41 ;
        RECT 22.61 6.995 22.87 7.41 ;
        RECT 25.16 6.995 25.42 7.41 ;
        RECT 26.18 6.995 26.44 7.41 ;
        RECT 29.24 6.995 29.5 7.41 ;
        RECT 32.3 6.995 32.56 7.41 ;
        RECT 34.85 6.995 35.11 7.41 ;
        RECT 35.87 6.995 36.13 7.41 ;
        RECT 38.42 6.995 38.68 7.41 ;
        RECT 0 7.41 39.36 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 39.36 0.15 ;
        RECT 0.68 0.15 0.94 0.565 ;
        RECT 3.23 0.15 3.49 0.565 ;
        RECT 6.29 0.15 6.55 0.565 ;
        RECT 8.84 0.15 9.1 0.565 ;
        RECT 11.39 0.15 11.65 0.565 ;
        RECT 14.45 0.15 14.71 0.565 ;
        RECT 16.49 0.15 16.75 0.565 ;
        RECT 19.04 0.15 19.3 0.565 ;
        RECT 22.1 0.15 22.36 0.565 ;
        RECT 25.16 0.15 25.42 0.565 ;
        RECT 28.73 0.15 28.99 0.565 ;
        RECT 31.79 0.15 32.05 0.565 ;
        RECT 34.85 0.15 35.11 0.565 ;
        RECT 37.91 0.15 38.17 0.565 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 1.125 0.38 1.17 ;
      RECT 0.645 1.125 0.975 1.4 ;
      RECT 1.24 1.125 1.4 1.17 ;
      RECT 1.75 1.125 1.91 2.18 ;
      RECT 2.26 1.125 2.42 1.17 ;
      RECT 3.195 1.125 3.525 1.4 ;
      RECT 3.79 1.125 3.95 1.17 ;
      RECT 4.81 1.125 4.97 2.02 ;
      RECT 5.32 1.125 5.48 1.17 ;
      RECT 6.255 1.125 6.585 1.4 ;
      RECT 6.85 1.125 7.01 1.17 ;
      RECT 7.87 1.125 8.03 1.17 ;
      RECT 8.38 1.125 8.54 1.17 ;
      RECT 8.805 1.125 9.135 1.4 ;
      RECT 9.4 1.125 9.56 1.17 ;
      RECT 9.91 1.125 10.07 1.17 ;
      RECT 10.42 1.125 10.58 2.02 ;
      RECT 11.39 1.125 11.65 1.55 ;
      RECT 11.95 1.125 12.11 2.18 ;
      RECT 12.97 1.125 13.13 2.02 ;
      RECT 13.99 1.125 14.15 2.02 ;
      RECT 14.45 1.125 14.71 1.55 ;
      RECT 15.01 1.125 15.17 2.18 ;
      RECT 15.52 1.125 15.68 2.44 ;
      RECT 16.03 1.125 16.19 1.17 ;
      RECT 16.455 1.125 16.785 1.4 ;
      RECT 17.05 1.125 17.21 1.17 ;
      RECT 17.56 1.125 17.72 1.17 ;
      RECT 18.07 1.125 18.23 1.17 ;
      RECT 19.005 1.125 19.335 1.4 ;
      RECT 19.6 1.125 19.76 1.17 ;
      RECT 20.62 1.125 20.78 2.02 ;
      RECT 21.13 1.125 21.29 1.17 ;
      RECT 22.065 1.125 22.395 1.4 ;
      RECT 22.66 1.125 22.82 1.17 ;
      RECT 23.68 1.125 23.84 1.17 ;
      RECT 24.19 1.125 24.35 1.17 ;
      RECT 25.125 1.125 25.455 1.4 ;
      RECT 25.72 1.125 25.88 1.17 ;
      RECT 26.74 1.125 26.9 1.76 ;
      RECT 27.76 1.125 27.92 1.17 ;
      RECT 28.695 1.125 29.025 1.4 ;
      RECT 29.29 1.125 29.45 1.17 ;
      RECT 30.31 1.125 30.47 2.02 ;
      RECT 30.82 1.125 30.98 1.17 ;
      RECT 31.755 1.125 32.085 1.4 ;
      RECT 32.35 1.125 32.51 1.17 ;
      RECT 33.37 1.125 33.53 1.17 ;
      RECT 33.88 1.125 34.04 1.17 ;
      RECT 34.815 1.125 35.145 1.4 ;
      RECT 35.41 1.125 35.57 1.17 ;
      RECT 36.43 1.125 36.59 1.76 ;
      RECT 37.45 1.125 37.61 2.02 ;
      RECT 37.905 1.125 38.175 1.47 ;
      RECT 38.47 1.125 38.63 2.18 ;
      RECT 0.17 1.17 0.43 1.33 ;
      RECT 1.19 1.17 1.45 1.33 ;
      RECT 1.7 1.17 1.75 1.33 ;
      RECT 1.91 1.17 1.96 1.33 ;
      RECT 2.21 1.17 2.47 1.33 ;
      RECT 3.74 1.17 4 1.33 ;
      RECT 4.76 1.17 4.81 1.33 ;
      RECT 4.97 1.17 5.02 1.33 ;
      RECT 5.27 1.17 5.53 1.33 ;
      RECT 6.8 1.17 7.06 1.33 ;
      RECT 7.82 1.17 8.08 1.33 ;
      RECT 8.33 1.17 8.59 1.33 ;
      RECT 9.35 1.17 9.61 1.33 ;
      RECT 9.86 1.17 10.12 1.33 ;
      RECT 15.98 1.17 16.24 1.33 ;
      RECT 17 1.17 17.26 1.33 ;
      RECT 17.51 1.17 17.77 1.33 ;
      RECT 18.02 1.17 18.28 1.33 ;
      RECT 19.55 1.17 19.81 1.33 ;
      RECT 20.57 1.17 20.62 1.33 ;
      RECT 20.78 1.17 20.83 1.33 ;
      RECT 21.08 1.17 21.34 1.33 ;
      RECT 22.61 1.17 22.87 1.33 ;
      RECT 23.63 1.17 23.89 1.33 ;
      RECT 24.14 1.17 24.4 1.33 ;
      RECT 25.67 1.17 25.93 1.33 ;
      RECT 26.69 1.17 26.74 1.33 ;
      RECT 26.9 1.17 26.95 1.33 ;
      RECT 27.71 1.17 27.97 1.33 ;
      RECT 29.24 1.17 29.5 1.33 ;
      RECT 30.26 1.17 30.31 1.33 ;
      RECT 30.47 1.17 30.52 1.33 ;
      RECT 30.77 1.17 31.03 1.33 ;
      RECT 32.3 1.17 32.56 1.33 ;
      RECT 33.32 1.17 33.58 1.33 ;
      RECT 33.83 1.17 34.09 1.33 ;
      RECT 35.36 1.17 35.62 1.33 ;
      RECT 36.38 1.17 36.43 1.33 ;
      RECT 36.59 1.17 36.64 1.33 ;
      RECT 0.22 1.33 0.38 1.6 ;
      RECT 1.24 1.33 1.4 1.76 ;
      RECT 2.26 1.33 2.42 1.6 ;
      RECT 3.79 1.33 3.95 1.76 ;
      RECT 5.32 1.33 5.48 1.6 ;
      RECT 6.85 1.33 7.01 1.76 ;
      RECT 7.87 1.33 8.03 2.02 ;
      RECT 8.38 1.33 8.54 1.6 ;
      RECT 9.4 1.33 9.56 1.76 ;
      RECT 9.91 1.33 10.07 2.6 ;
      RECT 16.03 1.33 16.19 1.6 ;
      RECT 17.05 1.33 17.21 1.76 ;
      RECT 17.56 1.33 17.72 2.18 ;
      RECT 18.07 1.33 18.23 1.6 ;
      RECT 19.6 1.33 19.76 1.76 ;
      RECT 21.13 1.33 21.29 1.6 ;
      RECT 22.66 1.33 22.82 1.76 ;
      RECT 23.68 1.33 23.84 2.02 ;
      RECT 24.19 1.33 24.35 1.6 ;
      RECT 25.72 1.33 25.88 1.76 ;
      RECT 27.76 1.33 27.92 1.6 ;
      RECT 29.29 1.33 29.45 1.76 ;
      RECT 30.82 1.33 30.98 1.6 ;
      RECT 32.35 1.33 32.51 1.76 ;
      RECT 33.37 1.33 33.53 2.18 ;
      RECT 33.88 1.33 34.04 1.6 ;
      RECT 35.41 1.33 35.57 1.76 ;
      RECT 0.22 1.6 1.24 1.76 ;
      RECT 2.26 1.6 3.79 1.76 ;
      RECT 5.32 1.6 6.85 1.76 ;
      RECT 8.38 1.6 9.4 1.76 ;
      RECT 16.03 1.6 17.05 1.76 ;
      RECT 18.07 1.6 19.6 1.76 ;
      RECT 21.13 1.6 22.66 1.76 ;
      RECT 24.19 1.6 25.72 1.76 ;
      RECT 26.9 1.6 27.41 1.76 ;
      RECT 27.76 1.6 29.29 1.76 ;
      RECT 30.82 1.6 32.35 1.76 ;
      RECT 32.86 1.6 33.37 1.76 ;
      RECT 33.88 1.6 35.41 1.76 ;
      RECT 36.59 1.6 36.845 1.76 ;
      RECT 27.25 1.76 27.41 6.435 ;
      RECT 32.86 1.76 33.02 2.18 ;
      RECT 36.685 1.76 36.845 5.38 ;
      RECT 1.91 2.02 3.79 2.18 ;
      RECT 3.79 2.02 3.95 2.86 ;
      RECT 4.81 2.02 8.845 2.18 ;
      RECT 10.42 2.02 11.95 2.18 ;
      RECT 12.97 2.02 13.385 2.18 ;
      RECT 13.99 2.02 15.01 2.18 ;
      RECT 17.72 2.02 19.045 2.18 ;
      RECT 20.62 2.02 24.655 2.18 ;
      RECT 27.41 2.02 28.735 2.18 ;
      RECT 30.31 2.02 32.86 2.18 ;
      RECT 33.53 2.02 36.385 2.18 ;
      RECT 37.45 2.02 38.47 2.18 ;
      RECT 1.75 2.18 1.91 5.38 ;
      RECT 13.225 2.18 13.385 4.54 ;
      RECT 10.07 2.44 11.395 2.6 ;
      RECT 15.265 2.44 15.68 2.6 ;
      RECT 18.275 2.44 18.535 2.6 ;
      RECT 20.315 2.44 20.575 2.6 ;
      RECT 20.875 2.44 24.955 2.6 ;
      RECT 24.955 2.44 25.115 3.02 ;
      RECT 26.23 2.44 26.695 2.6 ;
      RECT 36.845 2.44 37.915 2.6 ;
      RECT 15.265 2.6 15.425 4.12 ;
      RECT 18.325 2.6 18.485 2.86 ;
      RECT 20.365 2.6 20.525 3.02 ;
      RECT 20.875 2.6 21.035 3.28 ;
      RECT 26.23 2.6 26.39 4.28 ;
      RECT 3.79 2.86 4.765 3.02 ;
      RECT 15.725 2.86 17.56 3.02 ;
      RECT 17.56 2.86 17.72 3.28 ;
      RECT 18.325 2.86 18.485 3.28 ;
      RECT 18.485 2.86 20.365 3.02 ;
      RECT 25.115 2.86 25.93 3.02 ;
      RECT 27.965 2.86 30.265 3.02 ;
      RECT 17.56 3.28 18.485 3.44 ;
      RECT 20.365 3.28 21.035 3.44 ;
      RECT 31.025 3.28 33.325 3.44 ;
      RECT 20.365 3.44 20.525 4.54 ;
      RECT 31.075 3.44 31.235 3.7 ;
      RECT 7.87 3.7 8.03 4.28 ;
      RECT 8.03 3.7 8.845 3.86 ;
      RECT 30.565 3.7 30.725 4.28 ;
      RECT 30.725 3.7 31.235 3.86 ;
      RECT 32.86 3.7 35.155 3.86 ;
      RECT 35.155 3.7 35.315 4.96 ;
      RECT 32.86 3.86 33.02 4.28 ;
      RECT 6.545 4.12 7.87 4.28 ;
      RECT 15.265 4.12 20.365 4.28 ;
      RECT 20.875 4.12 26.23 4.28 ;
      RECT 30.055 4.12 30.565 4.28 ;
      RECT 31.075 4.12 31.235 4.54 ;
      RECT 31.235 4.12 32.86 4.28 ;
      RECT 15.265 4.28 15.425 5.12 ;
      RECT 18.325 4.28 18.485 4.96 ;
      RECT 20.875 4.28 21.035 5.38 ;
      RECT 25.465 4.28 25.625 4.54 ;
      RECT 30.055 4.28 30.215 4.96 ;
      RECT 5.525 4.54 7.615 4.7 ;
      RECT 7.615 4.54 7.775 4.96 ;
      RECT 9.91 4.54 10.07 5.54 ;
      RECT 10.07 4.54 11.395 4.7 ;
      RECT 13.225 4.54 13.48 5.12 ;
      RECT 13.48 4.54 14.455 4.7 ;
      RECT 17.05 4.54 17.21 5.12 ;
      RECT 17.21 4.54 18.025 4.7 ;
      RECT 20.315 4.54 20.575 4.7 ;
      RECT 21.335 4.54 23.425 4.7 ;
      RECT 23.425 4.54 23.585 4.96 ;
      RECT 25.415 4.54 25.675 4.7 ;
      RECT 26.23 4.54 26.39 5.12 ;
      RECT 26.39 4.54 26.95 4.7 ;
      RECT 27.965 4.54 30.055 4.7 ;
      RECT 30.565 4.54 31.235 4.7 ;
      RECT 31.585 4.54 33.115 4.7 ;
      RECT 33.115 4.54 33.275 4.96 ;
      RECT 13.48 4.7 13.64 6.435 ;
      RECT 30.565 4.7 30.725 5.38 ;
      RECT 31.585 4.7 31.745 5.12 ;
      RECT 6.545 4.96 6.805 5.12 ;
      RECT 7.565 4.96 7.825 5.12 ;
      RECT 10.42 4.96 13.225 5.12 ;
      RECT 13.99 4.96 14.15 6.435 ;
      RECT 14.15 4.96 15.265 5.12 ;
      RECT 16.54 4.96 17.05 5.12 ;
      RECT 18.275 4.96 18.535 5.12 ;
      RECT 23.375 4.96 26.23 5.12 ;
      RECT 30.005 4.96 30.265 5.12 ;
      RECT 31.025 4.96 31.585 5.12 ;
      RECT 33.065 4.96 33.325 5.12 ;
      RECT 35.105 4.96 35.365 5.12 ;
      RECT 6.595 5.12 6.755 5.54 ;
      RECT 10.42 5.12 10.58 6.435 ;
      RECT 16.54 5.12 16.7 5.54 ;
      RECT 0.22 5.38 0.38 6.435 ;
      RECT 0.38 5.38 1.91 5.54 ;
      RECT 2.77 5.38 6.595 5.54 ;
      RECT 7.055 5.38 9.91 5.54 ;
      RECT 10.93 5.38 12.97 5.54 ;
      RECT 12.97 5.38 13.13 6.435 ;
      RECT 14.5 5.38 15.52 5.54 ;
      RECT 15.52 5.38 15.68 6.435 ;
      RECT 16.03 5.38 16.54 5.54 ;
      RECT 18.58 5.38 21.13 5.54 ;
      RECT 21.13 5.38 21.29 6.23 ;
      RECT 22.865 5.38 27.25 5.54 ;
      RECT 28.27 5.38 30.82 5.54 ;
      RECT 30.82 5.38 30.98 6.23 ;
      RECT 32.555 5.38 36.94 5.54 ;
      RECT 36.94 5.38 37.1 6.23 ;
      RECT 37.96 5.38 38.98 5.54 ;
      RECT 38.98 5.38 39.14 6.435 ;
      RECT 2.77 5.54 2.93 5.96 ;
      RECT 5.32 5.54 5.48 6.23 ;
      RECT 8.38 5.54 8.54 6.23 ;
      RECT 10.93 5.54 11.09 6.435 ;
      RECT 11.95 5.54 12.11 6.435 ;
      RECT 14.5 5.54 14.66 6.435 ;
      RECT 16.03 5.54 16.19 6.435 ;
      RECT 18.58 5.54 18.74 5.96 ;
      RECT 24.19 5.54 24.35 6.23 ;
      RECT 28.27 5.54 28.43 5.96 ;
      RECT 33.88 5.54 34.04 6.23 ;
      RECT 37.96 5.54 38.12 6.435 ;
      RECT 0.73 5.8 1.75 5.96 ;
      RECT 1.75 5.8 1.91 6.23 ;
      RECT 2.26 5.8 2.42 6.23 ;
      RECT 2.42 5.8 2.77 5.96 ;
      RECT 3.28 5.8 4.81 5.96 ;
      RECT 4.81 5.8 4.97 6.23 ;
      RECT 6.34 5.8 7.87 5.96 ;
      RECT 7.87 5.8 8.03 6.23 ;
      RECT 8.89 5.8 9.91 5.96 ;
      RECT 9.91 5.8 10.07 6.23 ;
      RECT 16.54 5.8 17.56 5.96 ;
      RECT 17.56 5.8 17.72 6.23 ;
      RECT 18.07 5.8 18.23 6.23 ;
      RECT 18.23 5.8 18.58 5.96 ;
      RECT 19.09 5.8 20.62 5.96 ;
      RECT 20.62 5.8 20.78 6.23 ;
      RECT 22.15 5.8 23.68 5.96 ;
      RECT 23.68 5.8 23.84 6.23 ;
      RECT 24.7 5.8 26.74 5.96 ;
      RECT 26.74 5.8 26.9 6.23 ;
      RECT 27.76 5.8 27.92 6.23 ;
      RECT 27.92 5.8 28.27 5.96 ;
      RECT 28.78 5.8 30.31 5.96 ;
      RECT 30.31 5.8 30.47 6.23 ;
      RECT 31.84 5.8 33.37 5.96 ;
      RECT 33.37 5.8 33.53 6.23 ;
      RECT 34.39 5.8 36.43 5.96 ;
      RECT 36.43 5.8 36.59 6.23 ;
      RECT 11.39 5.9 11.65 6.435 ;
      RECT 12.41 5.9 12.67 6.435 ;
      RECT 14.96 5.9 15.22 6.435 ;
      RECT 38.42 5.9 38.68 6.435 ;
      RECT 0.73 5.96 0.89 6.23 ;
      RECT 3.28 5.96 3.44 6.23 ;
      RECT 6.34 5.96 6.5 6.23 ;
      RECT 8.89 5.96 9.05 6.23 ;
      RECT 16.54 5.96 16.7 6.23 ;
      RECT 19.09 5.96 19.25 6.23 ;
      RECT 22.15 5.96 22.31 6.23 ;
      RECT 24.7 5.96 24.86 6.23 ;
      RECT 25.72 5.96 25.88 6.23 ;
      RECT 28.78 5.96 28.94 6.23 ;
      RECT 31.84 5.96 32 6.23 ;
      RECT 34.39 5.96 34.55 6.23 ;
      RECT 35.41 5.96 35.57 6.23 ;
      RECT 1.155 6.16 1.485 6.435 ;
      RECT 3.705 6.16 4.035 6.435 ;
      RECT 6.765 6.16 7.095 6.435 ;
      RECT 9.315 6.16 9.645 6.435 ;
      RECT 16.965 6.16 17.295 6.435 ;
      RECT 19.515 6.16 19.845 6.435 ;
      RECT 22.575 6.16 22.905 6.435 ;
      RECT 25.125 6.16 25.455 6.435 ;
      RECT 26.145 6.16 26.475 6.435 ;
      RECT 29.205 6.16 29.535 6.435 ;
      RECT 32.265 6.16 32.595 6.435 ;
      RECT 34.815 6.16 35.145 6.435 ;
      RECT 35.835 6.16 36.165 6.435 ;
      RECT 0.17 6.23 0.22 6.39 ;
      RECT 0.38 6.23 0.43 6.39 ;
      RECT 0.68 6.23 0.94 6.39 ;
      RECT 1.7 6.23 1.96 6.39 ;
      RECT 2.21 6.23 2.47 6.39 ;
      RECT 3.23 6.23 3.49 6.39 ;
      RECT 4.76 6.23 5.02 6.39 ;
      RECT 5.27 6.23 5.53 6.39 ;
      RECT 6.29 6.23 6.55 6.39 ;
      RECT 7.82 6.23 8.08 6.39 ;
      RECT 8.33 6.23 8.59 6.39 ;
      RECT 8.84 6.23 9.1 6.39 ;
      RECT 9.86 6.23 10.12 6.39 ;
      RECT 15.98 6.23 16.03 6.39 ;
      RECT 16.19 6.23 16.24 6.39 ;
      RECT 16.49 6.23 16.75 6.39 ;
      RECT 17.51 6.23 17.77 6.39 ;
      RECT 18.02 6.23 18.28 6.39 ;
      RECT 19.04 6.23 19.3 6.39 ;
      RECT 20.57 6.23 20.83 6.39 ;
      RECT 21.08 6.23 21.34 6.39 ;
      RECT 22.1 6.23 22.36 6.39 ;
      RECT 23.63 6.23 23.89 6.39 ;
      RECT 24.14 6.23 24.4 6.39 ;
      RECT 24.65 6.23 24.91 6.39 ;
      RECT 25.67 6.23 25.93 6.39 ;
      RECT 26.69 6.23 26.95 6.39 ;
      RECT 27.2 6.23 27.25 6.39 ;
      RECT 27.41 6.23 27.46 6.39 ;
      RECT 27.71 6.23 27.97 6.39 ;
      RECT 28.73 6.23 28.99 6.39 ;
      RECT 30.26 6.23 30.52 6.39 ;
      RECT 30.77 6.23 31.03 6.39 ;
      RECT 31.79 6.23 32.05 6.39 ;
      RECT 33.32 6.23 33.58 6.39 ;
      RECT 33.83 6.23 34.09 6.39 ;
      RECT 34.34 6.23 34.6 6.39 ;
      RECT 35.36 6.23 35.62 6.39 ;
      RECT 36.38 6.23 36.64 6.39 ;
      RECT 36.89 6.23 37.15 6.39 ;
      RECT 0.73 6.39 0.89 6.435 ;
      RECT 1.75 6.39 1.91 6.435 ;
      RECT 2.26 6.39 2.42 6.435 ;
      RECT 3.28 6.39 3.44 6.435 ;
      RECT 4.81 6.39 4.97 6.435 ;
      RECT 5.32 6.39 5.48 6.435 ;
      RECT 6.34 6.39 6.5 6.435 ;
      RECT 7.87 6.39 8.03 6.435 ;
      RECT 8.38 6.39 8.54 6.435 ;
      RECT 8.89 6.39 9.05 6.435 ;
      RECT 9.91 6.39 10.07 6.435 ;
      RECT 16.54 6.39 16.7 6.435 ;
      RECT 17.56 6.39 17.72 6.435 ;
      RECT 18.07 6.39 18.23 6.435 ;
      RECT 19.09 6.39 19.25 6.435 ;
      RECT 20.62 6.39 20.78 6.435 ;
      RECT 21.13 6.39 21.29 6.435 ;
      RECT 22.15 6.39 22.31 6.435 ;
      RECT 23.68 6.39 23.84 6.435 ;
      RECT 24.19 6.39 24.35 6.435 ;
      RECT 24.7 6.39 24.86 6.435 ;
      RECT 25.72 6.39 25.88 6.435 ;
      RECT 26.74 6.39 26.9 6.435 ;
      RECT 27.76 6.39 27.92 6.435 ;
      RECT 28.78 6.39 28.94 6.435 ;
      RECT 30.31 6.39 30.47 6.435 ;
      RECT 30.82 6.39 30.98 6.435 ;
      RECT 31.84 6.39 32 6.435 ;
      RECT 33.37 6.39 33.53 6.435 ;
      RECT 33.88 6.39 34.04 6.435 ;
      RECT 34.39 6.39 34.55 6.435 ;
      RECT 35.41 6.39 35.57 6.435 ;
      RECT 36.43 6.39 36.59 6.435 ;
      RECT 36.94 6.39 37.1 6.435 ;
  END
END SSK_DFFR_X1
END LIBRARY
