# SSK_DFFR_X1, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO SSK_DFFR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN SSK_DFFR_X1 0 0 ;
  SIZE 34.08 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.23 2.44 9.565 2.6 ;
        RECT 9.565 2.44 9.725 2.86 ;
        RECT 12.83 2.44 13.09 2.6 ;
        RECT 5.23 2.6 5.39 3.44 ;
        RECT 12.88 2.6 13.04 3.02 ;
        RECT 9.565 2.86 12.88 3.02 ;
        RECT 12.37 3.02 12.53 4.54 ;
        RECT 4.72 3.28 5.23 3.44 ;
        RECT 4.72 3.44 4.88 4.12 ;
        RECT 3.7 4.055 4.37 4.12 ;
        RECT 3.445 4.12 3.605 4.54 ;
        RECT 3.605 4.12 4.37 4.345 ;
        RECT 4.37 4.12 4.93 4.28 ;
        RECT 2.935 4.54 3.605 4.7 ;
        RECT 12.32 4.54 12.58 4.7 ;
        RECT 2.935 4.7 3.095 5.12 ;
        RECT 2.63 4.96 2.935 5.12 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.725 2.795 18.395 3.085 ;
        RECT 17.675 2.86 17.725 3.02 ;
        RECT 17.98 3.085 18.14 4.54 ;
        RECT 17.93 4.54 18.19 4.7 ;
    END
  END D
  PIN RB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.12 3.7 25.28 4.54 ;
        RECT 25.28 3.7 29.41 3.86 ;
        RECT 22.06 4.475 22.73 4.54 ;
        RECT 22.01 4.54 25.28 4.7 ;
        RECT 22.06 4.7 22.73 4.765 ;
    END
  END RB
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 6.64 33.99 6.8 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.76 33.99 0.92 ;
    END
  END SB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.535 1.125 33.695 4.96 ;
        RECT 32.005 4.895 32.675 4.96 ;
        RECT 32.005 4.96 32.675 5.185 ;
        RECT 32.675 4.96 33.695 5.12 ;
        RECT 32.005 5.185 32.165 6.435 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 6.995 1.615 7.41 ;
        RECT 3.905 6.995 4.165 7.41 ;
        RECT 6.965 6.995 7.225 7.41 ;
        RECT 9.515 6.995 9.775 7.41 ;
        RECT 11.555 6.995 11.815 7.41 ;
        RECT 12.575 6.995 12.835 7.41 ;
        RECT 15.125 6.995 15.385 7.41 ;
        RECT 16.145 6.995 16.405 7.41 ;
        RECT 23.795 6.995 24.055 7.41 ;
        RECT 26.855 6.995 27.115 7.41 ;
        RECT 29.405 6.995 29.665 7.41 ;
        RECT 30.425 6.995 30.685 7.41 ;
        RECT 32.975 6.995 33.235 7.41 ;
        RECT 0 7.41 34.08 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 34.08 0.15 ;
        RECT 0.845 0.15 1.105 0.565 ;
        RECT 3.395 0.15 3.655 0.565 ;
        RECT 6.455 0.15 6.715 0.565 ;
        RECT 9.005 0.15 9.265 0.565 ;
        RECT 11.555 0.15 11.815 0.565 ;
        RECT 14.615 0.15 14.875 0.565 ;
        RECT 16.145 0.15 16.405 0.565 ;
        RECT 23.285 0.15 23.545 0.565 ;
        RECT 26.345 0.15 26.605 0.565 ;
        RECT 29.405 0.15 29.665 0.565 ;
        RECT 32.465 0.15 32.725 0.565 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 16.655 0.33 20.735 0.555 ;
      RECT 20.735 0.33 20.995 0.565 ;
      RECT 16.655 0.555 16.915 0.565 ;
      RECT 17.675 0.555 17.935 0.565 ;
      RECT 0.385 1.125 0.545 1.17 ;
      RECT 0.81 1.125 1.14 1.4 ;
      RECT 1.405 1.125 1.565 1.17 ;
      RECT 1.915 1.125 2.075 2.18 ;
      RECT 2.425 1.125 2.585 1.17 ;
      RECT 3.36 1.125 3.69 1.4 ;
      RECT 3.955 1.125 4.115 1.17 ;
      RECT 4.975 1.125 5.135 2.02 ;
      RECT 5.485 1.125 5.645 1.17 ;
      RECT 6.42 1.125 6.75 1.4 ;
      RECT 7.015 1.125 7.175 1.17 ;
      RECT 8.035 1.125 8.195 1.17 ;
      RECT 8.545 1.125 8.705 1.17 ;
      RECT 8.97 1.125 9.3 1.4 ;
      RECT 9.565 1.125 9.725 1.17 ;
      RECT 10.075 1.125 10.235 1.17 ;
      RECT 10.585 1.125 10.745 2.02 ;
      RECT 11.555 1.125 11.815 1.55 ;
      RECT 12.115 1.125 12.275 2.18 ;
      RECT 13.135 1.125 13.295 2.02 ;
      RECT 14.155 1.125 14.315 2.02 ;
      RECT 14.615 1.125 14.875 1.55 ;
      RECT 15.175 1.125 15.335 2.18 ;
      RECT 15.685 1.125 15.845 2.44 ;
      RECT 16.145 1.125 16.405 1.55 ;
      RECT 16.655 1.125 16.915 1.55 ;
      RECT 17.215 1.125 17.375 6.435 ;
      RECT 17.64 1.125 17.97 1.4 ;
      RECT 18.745 1.125 18.905 1.17 ;
      RECT 19.765 1.125 19.925 4.96 ;
      RECT 20.7 1.125 21.03 1.4 ;
      RECT 21.805 1.125 21.965 1.17 ;
      RECT 22.315 1.125 22.475 1.17 ;
      RECT 23.25 1.125 23.58 1.4 ;
      RECT 23.845 1.125 24.005 1.17 ;
      RECT 24.865 1.125 25.025 2.02 ;
      RECT 25.375 1.125 25.535 1.17 ;
      RECT 26.31 1.125 26.64 1.4 ;
      RECT 26.905 1.125 27.065 1.17 ;
      RECT 27.925 1.125 28.085 2.02 ;
      RECT 28.435 1.125 28.595 1.17 ;
      RECT 29.37 1.125 29.7 1.4 ;
      RECT 29.965 1.125 30.125 1.17 ;
      RECT 30.985 1.125 31.145 1.76 ;
      RECT 32.005 1.125 32.165 2.02 ;
      RECT 32.46 1.125 32.73 1.47 ;
      RECT 33.025 1.125 33.185 2.18 ;
      RECT 0.335 1.17 0.595 1.33 ;
      RECT 1.355 1.17 1.615 1.33 ;
      RECT 1.865 1.17 1.915 1.33 ;
      RECT 2.075 1.17 2.125 1.33 ;
      RECT 2.375 1.17 2.635 1.33 ;
      RECT 3.905 1.17 4.165 1.33 ;
      RECT 4.925 1.17 4.975 1.33 ;
      RECT 5.135 1.17 5.185 1.33 ;
      RECT 5.435 1.17 5.695 1.33 ;
      RECT 6.965 1.17 7.225 1.33 ;
      RECT 7.985 1.17 8.245 1.33 ;
      RECT 8.495 1.17 8.755 1.33 ;
      RECT 9.515 1.17 9.775 1.33 ;
      RECT 10.025 1.17 10.285 1.33 ;
      RECT 17.165 1.17 17.215 1.33 ;
      RECT 17.375 1.17 17.425 1.33 ;
      RECT 18.695 1.17 18.955 1.33 ;
      RECT 19.715 1.17 19.765 1.33 ;
      RECT 19.925 1.17 19.975 1.33 ;
      RECT 21.755 1.17 22.015 1.33 ;
      RECT 22.265 1.17 22.525 1.33 ;
      RECT 23.795 1.17 24.055 1.33 ;
      RECT 24.815 1.17 24.865 1.33 ;
      RECT 25.025 1.17 25.075 1.33 ;
      RECT 25.325 1.17 25.585 1.33 ;
      RECT 26.855 1.17 27.115 1.33 ;
      RECT 27.875 1.17 27.925 1.33 ;
      RECT 28.085 1.17 28.135 1.33 ;
      RECT 28.385 1.17 28.645 1.33 ;
      RECT 29.915 1.17 30.175 1.33 ;
      RECT 30.935 1.17 30.985 1.33 ;
      RECT 31.145 1.17 31.195 1.33 ;
      RECT 0.385 1.33 0.545 1.6 ;
      RECT 1.405 1.33 1.565 1.76 ;
      RECT 2.425 1.33 2.585 1.6 ;
      RECT 3.955 1.33 4.115 1.76 ;
      RECT 5.485 1.33 5.645 1.6 ;
      RECT 7.015 1.33 7.175 1.76 ;
      RECT 8.035 1.33 8.195 2.02 ;
      RECT 8.545 1.33 8.705 1.6 ;
      RECT 9.565 1.33 9.725 1.76 ;
      RECT 10.075 1.33 10.235 2.6 ;
      RECT 18.745 1.33 18.905 1.6 ;
      RECT 21.805 1.33 21.965 2.18 ;
      RECT 22.315 1.33 22.475 1.6 ;
      RECT 23.845 1.33 24.005 1.76 ;
      RECT 25.375 1.33 25.535 1.6 ;
      RECT 26.905 1.33 27.065 1.76 ;
      RECT 28.435 1.33 28.595 1.6 ;
      RECT 29.965 1.33 30.125 1.76 ;
      RECT 0.385 1.6 1.405 1.76 ;
      RECT 2.425 1.6 3.955 1.76 ;
      RECT 5.485 1.6 7.015 1.76 ;
      RECT 8.545 1.6 9.565 1.76 ;
      RECT 18.745 1.6 19.765 1.76 ;
      RECT 20.53 1.6 21.805 1.76 ;
      RECT 22.315 1.6 23.845 1.76 ;
      RECT 25.375 1.6 26.905 1.76 ;
      RECT 28.435 1.6 29.965 1.76 ;
      RECT 31.145 1.6 31.4 1.76 ;
      RECT 18.745 1.76 18.905 6.23 ;
      RECT 20.53 1.76 20.69 2.02 ;
      RECT 31.24 1.76 31.4 5.38 ;
      RECT 2.075 2.02 3.955 2.18 ;
      RECT 3.955 2.02 4.115 2.86 ;
      RECT 4.975 2.02 9.01 2.18 ;
      RECT 10.585 2.02 12.115 2.18 ;
      RECT 13.135 2.02 13.55 2.18 ;
      RECT 14.155 2.02 15.175 2.18 ;
      RECT 16.4 2.02 16.66 2.18 ;
      RECT 17.375 2.02 18.19 2.18 ;
      RECT 19.205 2.02 19.465 2.18 ;
      RECT 20.48 2.02 20.74 2.18 ;
      RECT 21.965 2.02 23.29 2.18 ;
      RECT 24.865 2.02 30.94 2.18 ;
      RECT 32.005 2.02 33.025 2.18 ;
      RECT 1.915 2.18 2.075 5.38 ;
      RECT 13.39 2.18 13.55 4.54 ;
      RECT 16.45 2.18 16.61 3.44 ;
      RECT 19.255 2.18 19.415 4.54 ;
      RECT 10.235 2.44 11.56 2.6 ;
      RECT 15.175 2.44 15.335 2.86 ;
      RECT 15.335 2.44 15.845 2.6 ;
      RECT 19.925 2.44 21.76 2.6 ;
      RECT 22.01 2.44 22.27 2.6 ;
      RECT 24.56 2.44 24.82 2.6 ;
      RECT 25.58 2.44 27.88 2.6 ;
      RECT 31.4 2.44 32.47 2.6 ;
      RECT 22.06 2.6 22.22 2.86 ;
      RECT 24.61 2.6 24.77 3.02 ;
      RECT 25.63 2.6 25.79 2.86 ;
      RECT 3.955 2.86 4.93 3.02 ;
      RECT 14.87 2.86 15.335 3.02 ;
      RECT 20.48 2.86 24.61 3.02 ;
      RECT 25.12 2.86 25.28 3.28 ;
      RECT 25.28 2.86 25.79 3.02 ;
      RECT 14.665 3.28 14.825 3.7 ;
      RECT 14.825 3.28 16.45 3.44 ;
      RECT 24.61 3.28 25.28 3.44 ;
      RECT 24.61 3.44 24.77 4.12 ;
      RECT 13.85 3.7 14.825 3.86 ;
      RECT 20.785 3.7 22.57 3.86 ;
      RECT 22.57 3.7 22.73 4.12 ;
      RECT 20.785 3.86 20.945 4.28 ;
      RECT 13.9 4.12 14.62 4.28 ;
      RECT 14.87 4.12 16.66 4.28 ;
      RECT 20.225 4.12 20.785 4.28 ;
      RECT 22.52 4.12 24.82 4.28 ;
      RECT 25.58 4.12 27.67 4.28 ;
      RECT 27.67 4.12 27.83 4.54 ;
      RECT 13.9 4.28 14.06 4.54 ;
      RECT 14.92 4.28 15.08 4.54 ;
      RECT 5.23 4.54 5.39 5.38 ;
      RECT 5.39 4.54 9.01 4.7 ;
      RECT 10.075 4.54 10.235 5.12 ;
      RECT 10.235 4.54 11.56 4.7 ;
      RECT 13.39 4.54 13.645 5.12 ;
      RECT 13.645 4.54 14.06 4.7 ;
      RECT 14.41 4.54 15.08 4.7 ;
      RECT 19.205 4.54 19.465 4.7 ;
      RECT 27.62 4.54 27.88 4.7 ;
      RECT 13.645 4.7 13.805 6.435 ;
      RECT 14.41 4.7 14.57 4.96 ;
      RECT 5.69 4.96 6.155 5.12 ;
      RECT 7.22 4.96 10.075 5.12 ;
      RECT 10.585 4.96 13.39 5.12 ;
      RECT 14.155 4.96 14.315 6.435 ;
      RECT 14.315 4.96 14.57 5.12 ;
      RECT 14.87 4.96 16.66 5.12 ;
      RECT 19.765 4.96 21.04 5.12 ;
      RECT 21.04 4.96 21.2 5.38 ;
      RECT 22.315 4.96 23.29 5.12 ;
      RECT 26.65 4.96 26.81 5.54 ;
      RECT 26.81 4.96 29.92 5.12 ;
      RECT 5.995 5.12 6.155 5.54 ;
      RECT 8.29 5.12 8.45 5.38 ;
      RECT 10.585 5.12 10.745 6.435 ;
      RECT 19.765 5.12 19.925 6.23 ;
      RECT 22.315 5.12 22.475 5.54 ;
      RECT 0.385 5.38 0.545 6.435 ;
      RECT 0.545 5.38 2.075 5.54 ;
      RECT 2.935 5.38 5.485 5.54 ;
      RECT 5.485 5.38 5.645 6.23 ;
      RECT 6.155 5.38 7.99 5.54 ;
      RECT 8.29 5.38 8.545 5.54 ;
      RECT 8.545 5.38 8.705 6.23 ;
      RECT 11.095 5.38 13.135 5.54 ;
      RECT 13.135 5.38 13.295 6.435 ;
      RECT 14.665 5.38 15.685 5.54 ;
      RECT 15.685 5.38 15.845 6.435 ;
      RECT 17.375 5.38 18.19 5.54 ;
      RECT 20.48 5.38 20.74 5.54 ;
      RECT 20.99 5.38 21.25 5.54 ;
      RECT 21.805 5.38 22.315 5.54 ;
      RECT 22.825 5.38 26.65 5.54 ;
      RECT 27.11 5.38 31.495 5.54 ;
      RECT 31.495 5.38 31.655 6.23 ;
      RECT 32.515 5.38 33.535 5.54 ;
      RECT 33.535 5.38 33.695 6.435 ;
      RECT 2.935 5.54 3.095 5.96 ;
      RECT 11.095 5.54 11.255 6.435 ;
      RECT 12.115 5.54 12.275 6.435 ;
      RECT 14.665 5.54 14.825 6.435 ;
      RECT 20.53 5.54 20.69 5.8 ;
      RECT 21.805 5.54 21.965 5.96 ;
      RECT 22.825 5.54 22.985 5.96 ;
      RECT 25.375 5.54 25.535 6.23 ;
      RECT 28.435 5.54 28.595 6.23 ;
      RECT 32.515 5.54 32.675 6.435 ;
      RECT 0.895 5.8 1.915 5.96 ;
      RECT 1.915 5.8 2.075 6.23 ;
      RECT 2.425 5.8 2.585 6.23 ;
      RECT 2.585 5.8 2.935 5.96 ;
      RECT 3.445 5.8 4.975 5.96 ;
      RECT 4.975 5.8 5.135 6.23 ;
      RECT 6.505 5.8 8.035 5.96 ;
      RECT 8.035 5.8 8.195 6.23 ;
      RECT 9.055 5.8 10.075 5.96 ;
      RECT 10.075 5.8 10.235 6.23 ;
      RECT 20.53 5.8 21.805 5.96 ;
      RECT 22.315 5.8 22.475 6.23 ;
      RECT 22.475 5.8 22.825 5.96 ;
      RECT 23.335 5.8 24.865 5.96 ;
      RECT 24.865 5.8 25.025 6.23 ;
      RECT 26.395 5.8 27.925 5.96 ;
      RECT 27.925 5.8 28.085 6.23 ;
      RECT 28.945 5.8 30.985 5.96 ;
      RECT 30.985 5.8 31.145 6.23 ;
      RECT 11.555 5.9 11.815 6.435 ;
      RECT 12.575 5.9 12.835 6.435 ;
      RECT 15.125 5.9 15.385 6.435 ;
      RECT 16.145 5.9 16.405 6.435 ;
      RECT 16.655 5.9 16.915 6.435 ;
      RECT 32.975 5.9 33.235 6.435 ;
      RECT 0.895 5.96 1.055 6.23 ;
      RECT 3.445 5.96 3.605 6.23 ;
      RECT 6.505 5.96 6.665 6.23 ;
      RECT 9.055 5.96 9.215 6.23 ;
      RECT 21.295 5.96 21.455 6.23 ;
      RECT 23.335 5.96 23.495 6.23 ;
      RECT 26.395 5.96 26.555 6.23 ;
      RECT 28.945 5.96 29.105 6.23 ;
      RECT 29.965 5.96 30.125 6.23 ;
      RECT 1.32 6.16 1.65 6.435 ;
      RECT 3.87 6.16 4.2 6.435 ;
      RECT 6.93 6.16 7.26 6.435 ;
      RECT 9.48 6.16 9.81 6.435 ;
      RECT 17.64 6.16 17.97 6.435 ;
      RECT 20.7 6.16 21.03 6.435 ;
      RECT 21.72 6.16 22.05 6.435 ;
      RECT 23.76 6.16 24.09 6.435 ;
      RECT 26.82 6.16 27.15 6.435 ;
      RECT 29.37 6.16 29.7 6.435 ;
      RECT 30.39 6.16 30.72 6.435 ;
      RECT 0.335 6.23 0.385 6.39 ;
      RECT 0.545 6.23 0.595 6.39 ;
      RECT 0.845 6.23 1.105 6.39 ;
      RECT 1.865 6.23 2.125 6.39 ;
      RECT 2.375 6.23 2.635 6.39 ;
      RECT 3.395 6.23 3.655 6.39 ;
      RECT 4.925 6.23 5.185 6.39 ;
      RECT 5.435 6.23 5.695 6.39 ;
      RECT 6.455 6.23 6.715 6.39 ;
      RECT 7.985 6.23 8.245 6.39 ;
      RECT 8.495 6.23 8.755 6.39 ;
      RECT 9.005 6.23 9.265 6.39 ;
      RECT 10.025 6.23 10.285 6.39 ;
      RECT 17.165 6.23 17.215 6.39 ;
      RECT 17.375 6.23 17.425 6.39 ;
      RECT 18.695 6.23 18.955 6.39 ;
      RECT 19.715 6.23 19.975 6.39 ;
      RECT 21.245 6.23 21.505 6.39 ;
      RECT 22.265 6.23 22.525 6.39 ;
      RECT 23.285 6.23 23.545 6.39 ;
      RECT 24.815 6.23 25.075 6.39 ;
      RECT 25.325 6.23 25.585 6.39 ;
      RECT 26.345 6.23 26.605 6.39 ;
      RECT 27.875 6.23 28.135 6.39 ;
      RECT 28.385 6.23 28.645 6.39 ;
      RECT 28.895 6.23 29.155 6.39 ;
      RECT 29.915 6.23 30.175 6.39 ;
      RECT 30.935 6.23 31.195 6.39 ;
      RECT 31.445 6.23 31.705 6.39 ;
      RECT 0.895 6.39 1.055 6.435 ;
      RECT 1.915 6.39 2.075 6.435 ;
      RECT 2.425 6.39 2.585 6.435 ;
      RECT 3.445 6.39 3.605 6.435 ;
      RECT 4.975 6.39 5.135 6.435 ;
      RECT 5.485 6.39 5.645 6.435 ;
      RECT 6.505 6.39 6.665 6.435 ;
      RECT 8.035 6.39 8.195 6.435 ;
      RECT 8.545 6.39 8.705 6.435 ;
      RECT 9.055 6.39 9.215 6.435 ;
      RECT 10.075 6.39 10.235 6.435 ;
      RECT 18.745 6.39 18.905 6.435 ;
      RECT 19.765 6.39 19.925 6.435 ;
      RECT 21.295 6.39 21.455 6.435 ;
      RECT 22.315 6.39 22.475 6.435 ;
      RECT 23.335 6.39 23.495 6.435 ;
      RECT 24.865 6.39 25.025 6.435 ;
      RECT 25.375 6.39 25.535 6.435 ;
      RECT 26.395 6.39 26.555 6.435 ;
      RECT 27.925 6.39 28.085 6.435 ;
      RECT 28.435 6.39 28.595 6.435 ;
      RECT 28.945 6.39 29.105 6.435 ;
      RECT 29.965 6.39 30.125 6.435 ;
      RECT 30.985 6.39 31.145 6.435 ;
      RECT 31.495 6.39 31.655 6.435 ;
      RECT 16.655 6.995 16.915 7.005 ;
      RECT 17.675 6.995 17.935 7.005 ;
      RECT 20.735 6.995 20.995 7.005 ;
      RECT 21.755 6.995 22.015 7.23 ;
      RECT 16.655 7.005 21.755 7.23 ;
  END
END SSK_DFFR_X1
END LIBRARY
