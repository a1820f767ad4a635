# SSK_DFFR_X1, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO SSK_DFFR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN SSK_DFFR_X1 0 0 ;
  SIZE 31.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5 2.44 5.26 2.6 ;
        RECT 7.04 2.44 7.3 2.6 ;
        RECT 11.885 2.44 12.145 2.6 ;
        RECT 5.05 2.6 5.21 3.28 ;
        RECT 7.09 2.6 7.25 2.86 ;
        RECT 11.935 2.6 12.095 4.28 ;
        RECT 6.07 2.86 7.855 3.02 ;
        RECT 7.855 2.86 8.015 3.7 ;
        RECT 6.07 3.02 6.23 3.44 ;
        RECT 4.54 3.28 6.07 3.44 ;
        RECT 4.54 3.44 4.7 5.38 ;
        RECT 7.855 3.7 8.365 3.86 ;
        RECT 8.365 3.7 8.525 4.12 ;
        RECT 8.365 4.12 11.935 4.28 ;
        RECT 11.68 4.28 11.84 4.54 ;
        RECT 11.63 4.54 11.89 4.7 ;
        RECT 2.755 5.315 3.425 5.38 ;
        RECT 2.45 5.38 4.75 5.54 ;
        RECT 2.755 5.54 3.425 5.605 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.25 1.955 15.92 2.245 ;
        RECT 15.92 2.02 15.97 2.18 ;
    END
  END D
  PIN RB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.42 2.02 27.7 2.18 ;
        RECT 26.98 2.18 27.14 4.96 ;
        RECT 22.135 3.28 22.295 3.7 ;
        RECT 22.295 3.28 24.64 3.44 ;
        RECT 20.095 3.635 20.765 3.7 ;
        RECT 19.79 3.7 22.295 3.86 ;
        RECT 20.095 3.86 20.765 3.925 ;
        RECT 26.93 4.96 27.19 5.12 ;
    END
  END RB
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 6.64 31.59 6.8 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.76 31.59 0.92 ;
    END
  END SB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 31.315 1.125 31.475 4.96 ;
        RECT 29.785 4.895 30.455 4.96 ;
        RECT 29.785 4.96 30.455 5.185 ;
        RECT 30.455 4.96 31.475 5.12 ;
        RECT 29.785 5.185 29.945 6.435 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 6.995 1.435 7.41 ;
        RECT 3.215 6.995 3.475 7.41 ;
        RECT 6.275 6.995 6.535 7.41 ;
        RECT 8.825 6.995 9.085 7.41 ;
        RECT 10.865 6.995 11.125 7.41 ;
        RECT 11.885 6.995 12.145 7.41 ;
        RECT 14.435 6.995 14.695 7.41 ;
        RECT 15.455 6.995 15.715 7.41 ;
        RECT 21.575 6.995 21.835 7.41 ;
        RECT 24.635 6.995 24.895 7.41 ;
        RECT 27.185 6.995 27.445 7.41 ;
        RECT 28.205 6.995 28.465 7.41 ;
        RECT 30.755 6.995 31.015 7.41 ;
        RECT 0 7.41 31.68 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 31.68 0.15 ;
        RECT 0.665 0.15 0.925 0.565 ;
        RECT 3.215 0.15 3.475 0.565 ;
        RECT 6.275 0.15 6.535 0.565 ;
        RECT 8.315 0.15 8.575 0.565 ;
        RECT 10.865 0.15 11.125 0.565 ;
        RECT 13.415 0.15 13.675 0.565 ;
        RECT 14.945 0.15 15.205 0.565 ;
        RECT 22.085 0.15 22.345 0.565 ;
        RECT 25.145 0.15 25.405 0.565 ;
        RECT 27.695 0.15 27.955 0.565 ;
        RECT 30.245 0.15 30.505 0.565 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.455 0.33 19.535 0.555 ;
      RECT 19.535 0.33 19.795 0.565 ;
      RECT 15.455 0.555 15.715 0.565 ;
      RECT 16.475 0.555 16.735 0.565 ;
      RECT 0.205 1.125 0.365 1.17 ;
      RECT 0.63 1.125 0.96 1.4 ;
      RECT 1.225 1.125 1.385 1.17 ;
      RECT 1.735 1.125 1.895 2.18 ;
      RECT 2.245 1.125 2.405 1.17 ;
      RECT 3.18 1.125 3.51 1.4 ;
      RECT 3.775 1.125 3.935 1.17 ;
      RECT 4.795 1.125 4.955 1.76 ;
      RECT 5.815 1.125 5.975 1.17 ;
      RECT 6.24 1.125 6.57 1.4 ;
      RECT 7.345 1.125 7.505 1.17 ;
      RECT 7.855 1.125 8.015 1.17 ;
      RECT 8.28 1.125 8.61 1.4 ;
      RECT 8.875 1.125 9.035 1.17 ;
      RECT 9.385 1.125 9.545 1.17 ;
      RECT 9.895 1.125 10.055 2.02 ;
      RECT 10.865 1.125 11.125 1.55 ;
      RECT 11.425 1.125 11.585 2.18 ;
      RECT 12.445 1.125 12.605 4.96 ;
      RECT 12.955 1.125 13.115 2.02 ;
      RECT 13.415 1.125 13.675 1.55 ;
      RECT 13.975 1.125 14.135 2.18 ;
      RECT 14.485 1.125 14.645 2.44 ;
      RECT 14.945 1.125 15.205 1.55 ;
      RECT 15.455 1.125 15.715 1.55 ;
      RECT 16.015 1.125 16.175 1.17 ;
      RECT 16.44 1.125 16.77 1.4 ;
      RECT 17.545 1.125 17.705 1.17 ;
      RECT 18.565 1.125 18.725 1.76 ;
      RECT 19.5 1.125 19.83 1.4 ;
      RECT 20.605 1.125 20.765 1.17 ;
      RECT 21.115 1.125 21.275 1.17 ;
      RECT 22.05 1.125 22.38 1.4 ;
      RECT 22.645 1.125 22.805 1.17 ;
      RECT 23.665 1.125 23.825 1.76 ;
      RECT 24.685 1.125 24.845 1.17 ;
      RECT 25.11 1.125 25.44 1.4 ;
      RECT 26.215 1.125 26.375 1.17 ;
      RECT 26.725 1.125 26.885 1.17 ;
      RECT 27.66 1.125 27.99 1.4 ;
      RECT 28.255 1.125 28.415 1.17 ;
      RECT 29.275 1.125 29.435 6.23 ;
      RECT 29.785 1.125 29.945 2.02 ;
      RECT 30.24 1.125 30.51 1.47 ;
      RECT 30.805 1.125 30.965 2.18 ;
      RECT 0.155 1.17 0.415 1.33 ;
      RECT 1.175 1.17 1.435 1.33 ;
      RECT 1.685 1.17 1.735 1.33 ;
      RECT 1.895 1.17 1.945 1.33 ;
      RECT 2.195 1.17 2.455 1.33 ;
      RECT 3.725 1.17 3.985 1.33 ;
      RECT 4.745 1.17 4.795 1.33 ;
      RECT 4.955 1.17 5.005 1.33 ;
      RECT 5.765 1.17 6.025 1.33 ;
      RECT 7.295 1.17 7.555 1.33 ;
      RECT 7.805 1.17 8.065 1.33 ;
      RECT 8.825 1.17 9.085 1.33 ;
      RECT 9.335 1.17 9.595 1.33 ;
      RECT 15.965 1.17 16.225 1.33 ;
      RECT 17.495 1.17 17.755 1.33 ;
      RECT 18.515 1.17 18.565 1.33 ;
      RECT 18.725 1.17 18.775 1.33 ;
      RECT 20.555 1.17 20.815 1.33 ;
      RECT 21.065 1.17 21.325 1.33 ;
      RECT 22.595 1.17 22.855 1.33 ;
      RECT 23.615 1.17 23.665 1.33 ;
      RECT 23.825 1.17 23.875 1.33 ;
      RECT 24.635 1.17 24.895 1.33 ;
      RECT 26.165 1.17 26.425 1.33 ;
      RECT 26.675 1.17 26.935 1.33 ;
      RECT 28.205 1.17 28.465 1.33 ;
      RECT 29.225 1.17 29.275 1.33 ;
      RECT 29.435 1.17 29.485 1.33 ;
      RECT 0.205 1.33 0.365 1.6 ;
      RECT 1.225 1.33 1.385 1.76 ;
      RECT 2.245 1.33 2.405 1.6 ;
      RECT 3.775 1.33 3.935 1.76 ;
      RECT 5.815 1.33 5.975 1.6 ;
      RECT 7.345 1.33 7.505 1.76 ;
      RECT 7.855 1.33 8.015 1.6 ;
      RECT 8.875 1.33 9.035 1.76 ;
      RECT 9.385 1.33 9.545 2.6 ;
      RECT 16.015 1.33 16.175 1.76 ;
      RECT 17.545 1.33 17.705 1.6 ;
      RECT 20.605 1.33 20.765 1.76 ;
      RECT 21.115 1.33 21.275 1.6 ;
      RECT 22.645 1.33 22.805 1.76 ;
      RECT 24.685 1.33 24.845 1.6 ;
      RECT 26.215 1.33 26.375 1.76 ;
      RECT 26.725 1.33 26.885 1.6 ;
      RECT 28.255 1.33 28.415 1.76 ;
      RECT 0.205 1.6 1.225 1.76 ;
      RECT 2.245 1.6 3.775 1.76 ;
      RECT 4.955 1.6 5.465 1.76 ;
      RECT 5.815 1.6 7.345 1.76 ;
      RECT 7.855 1.6 8.875 1.76 ;
      RECT 16.175 1.6 16.94 1.76 ;
      RECT 17.545 1.6 18.565 1.76 ;
      RECT 20.095 1.6 20.605 1.76 ;
      RECT 21.115 1.6 22.645 1.76 ;
      RECT 23.825 1.6 24.335 1.76 ;
      RECT 24.685 1.6 26.215 1.76 ;
      RECT 26.725 1.6 28.255 1.76 ;
      RECT 5.305 1.76 5.465 2.18 ;
      RECT 16.78 1.76 16.94 2.02 ;
      RECT 17.545 1.76 17.705 3.7 ;
      RECT 20.095 1.76 20.255 2.44 ;
      RECT 24.175 1.76 24.335 2.18 ;
      RECT 1.895 2.02 3.775 2.18 ;
      RECT 3.775 2.02 3.935 2.6 ;
      RECT 5.465 2.02 8.32 2.18 ;
      RECT 9.895 2.02 11.425 2.18 ;
      RECT 12.955 2.02 13.975 2.18 ;
      RECT 16.73 2.02 16.99 2.18 ;
      RECT 19.28 2.02 20.095 2.18 ;
      RECT 20.86 2.02 22.09 2.18 ;
      RECT 22.39 2.02 22.55 2.6 ;
      RECT 22.55 2.02 23.62 2.18 ;
      RECT 24.335 2.02 24.845 2.18 ;
      RECT 25.4 2.02 26.12 2.18 ;
      RECT 29.785 2.02 30.805 2.18 ;
      RECT 1.735 2.18 1.895 5.38 ;
      RECT 16.78 2.18 16.94 2.44 ;
      RECT 20.86 2.18 21.02 2.6 ;
      RECT 24.685 2.18 24.845 2.44 ;
      RECT 25.96 2.18 26.12 5.38 ;
      RECT 3.935 2.44 4.75 2.6 ;
      RECT 9.545 2.44 10.87 2.6 ;
      RECT 12.605 2.44 13.42 2.6 ;
      RECT 13.975 2.44 14.135 4.12 ;
      RECT 14.135 2.44 14.645 2.6 ;
      RECT 15.505 2.44 15.665 3.02 ;
      RECT 15.665 2.44 16.48 2.6 ;
      RECT 16.78 2.44 17.195 2.6 ;
      RECT 18.26 2.44 18.52 2.6 ;
      RECT 20.095 2.44 20.86 2.6 ;
      RECT 21.32 2.44 22.39 2.6 ;
      RECT 24.685 2.44 25.1 2.6 ;
      RECT 28.715 2.44 28.975 2.6 ;
      RECT 29.435 2.44 30.25 2.6 ;
      RECT 17.035 2.6 17.195 5.38 ;
      RECT 18.31 2.6 18.47 3.7 ;
      RECT 21.37 2.6 21.53 2.86 ;
      RECT 24.94 2.6 25.1 4.54 ;
      RECT 28.765 2.6 28.925 4.12 ;
      RECT 14.995 2.86 15.155 3.28 ;
      RECT 15.155 2.86 15.505 3.02 ;
      RECT 21.115 2.86 21.53 3.02 ;
      RECT 21.115 3.02 21.275 3.28 ;
      RECT 14.435 3.28 15.155 3.44 ;
      RECT 18.77 3.28 21.275 3.44 ;
      RECT 5.05 3.7 7.09 3.86 ;
      RECT 7.09 3.7 7.25 4.54 ;
      RECT 16.475 3.7 16.735 3.86 ;
      RECT 17.545 3.7 17.8 3.86 ;
      RECT 17.8 3.7 17.96 4.12 ;
      RECT 18.31 3.7 18.725 3.86 ;
      RECT 22.645 3.7 24.13 3.86 ;
      RECT 5.05 3.86 5.21 4.12 ;
      RECT 16.525 3.86 16.685 4.28 ;
      RECT 18.565 3.86 18.725 4.28 ;
      RECT 22.645 3.86 22.805 5.38 ;
      RECT 5 4.12 5.26 4.28 ;
      RECT 13.975 4.12 14.135 4.54 ;
      RECT 14.135 4.12 16.525 4.28 ;
      RECT 17.8 4.12 18.055 4.28 ;
      RECT 18.055 4.12 18.215 4.96 ;
      RECT 18.725 4.12 20.86 4.28 ;
      RECT 20.86 4.12 21.02 5.38 ;
      RECT 27.44 4.12 28.925 4.28 ;
      RECT 18.565 4.28 18.725 4.54 ;
      RECT 7.04 4.54 7.3 4.7 ;
      RECT 9.385 4.54 9.545 5.54 ;
      RECT 9.545 4.54 10.87 4.7 ;
      RECT 12.955 4.54 13.42 4.7 ;
      RECT 13.72 4.54 14.135 4.7 ;
      RECT 18.515 4.54 18.775 4.7 ;
      RECT 19.585 4.54 19.745 5.12 ;
      RECT 19.745 4.54 20.56 4.7 ;
      RECT 24.43 4.54 24.59 5.38 ;
      RECT 24.59 4.54 25.66 4.7 ;
      RECT 12.955 4.7 13.115 6.435 ;
      RECT 13.72 4.7 13.88 4.96 ;
      RECT 5.56 4.96 5.72 5.38 ;
      RECT 5.72 4.96 8.065 5.12 ;
      RECT 9.895 4.96 12.955 5.12 ;
      RECT 13.465 4.96 13.625 6.435 ;
      RECT 13.625 4.96 13.88 5.12 ;
      RECT 14.18 4.96 15.715 5.12 ;
      RECT 18.055 4.96 19.585 5.12 ;
      RECT 9.895 5.12 10.055 6.435 ;
      RECT 18.055 5.12 18.215 6.23 ;
      RECT 19.33 5.12 19.49 5.38 ;
      RECT 0.205 5.38 0.365 6.435 ;
      RECT 0.365 5.38 1.895 5.54 ;
      RECT 5.305 5.38 5.72 5.54 ;
      RECT 6.53 5.38 9.385 5.54 ;
      RECT 10.405 5.38 12.445 5.54 ;
      RECT 12.445 5.38 12.605 6.435 ;
      RECT 13.975 5.38 14.995 5.54 ;
      RECT 14.995 5.38 15.155 6.435 ;
      RECT 16.525 5.38 16.685 6.435 ;
      RECT 16.685 5.38 17.5 5.54 ;
      RECT 18.77 5.38 19.03 5.54 ;
      RECT 19.28 5.38 19.54 5.54 ;
      RECT 20.81 5.38 23.11 5.54 ;
      RECT 23.665 5.38 24.59 5.54 ;
      RECT 24.89 5.38 29.275 5.54 ;
      RECT 30.295 5.38 31.315 5.54 ;
      RECT 31.315 5.38 31.475 6.435 ;
      RECT 5.305 5.54 5.465 5.8 ;
      RECT 7.855 5.54 8.015 6.23 ;
      RECT 10.405 5.54 10.565 6.435 ;
      RECT 11.425 5.54 11.585 6.435 ;
      RECT 13.975 5.54 14.135 6.435 ;
      RECT 18.82 5.54 18.98 5.96 ;
      RECT 23.665 5.54 23.825 5.96 ;
      RECT 26.215 5.54 26.375 6.23 ;
      RECT 30.295 5.54 30.455 6.435 ;
      RECT 0.715 5.8 1.735 5.96 ;
      RECT 1.735 5.8 1.895 6.23 ;
      RECT 2.245 5.8 3.775 5.96 ;
      RECT 3.775 5.8 3.935 6.23 ;
      RECT 4.795 5.8 4.955 6.23 ;
      RECT 4.955 5.8 5.465 5.96 ;
      RECT 5.815 5.8 7.345 5.96 ;
      RECT 7.345 5.8 7.505 6.23 ;
      RECT 8.365 5.8 9.385 5.96 ;
      RECT 9.385 5.8 9.545 6.23 ;
      RECT 18.98 5.8 19.585 5.96 ;
      RECT 19.585 5.8 19.745 6.23 ;
      RECT 20.605 5.8 22.135 5.96 ;
      RECT 22.135 5.8 22.295 6.23 ;
      RECT 23.155 5.8 23.315 6.23 ;
      RECT 23.315 5.8 23.665 5.96 ;
      RECT 24.175 5.8 25.705 5.96 ;
      RECT 25.705 5.8 25.865 6.23 ;
      RECT 26.725 5.8 28.765 5.96 ;
      RECT 28.765 5.8 28.925 6.23 ;
      RECT 10.865 5.9 11.125 6.435 ;
      RECT 11.885 5.9 12.145 6.435 ;
      RECT 14.435 5.9 14.695 6.435 ;
      RECT 15.455 5.9 15.715 6.435 ;
      RECT 15.965 5.9 16.225 6.435 ;
      RECT 30.755 5.9 31.015 6.435 ;
      RECT 0.715 5.96 0.875 6.23 ;
      RECT 2.245 5.96 2.405 6.23 ;
      RECT 5.815 5.96 5.975 6.23 ;
      RECT 8.365 5.96 8.525 6.23 ;
      RECT 20.605 5.96 20.765 6.23 ;
      RECT 24.175 5.96 24.335 6.23 ;
      RECT 26.725 5.96 26.885 6.23 ;
      RECT 27.745 5.96 27.905 6.23 ;
      RECT 1.14 6.16 1.47 6.435 ;
      RECT 3.18 6.16 3.51 6.435 ;
      RECT 6.24 6.16 6.57 6.435 ;
      RECT 8.79 6.16 9.12 6.435 ;
      RECT 16.95 6.16 17.28 6.435 ;
      RECT 18.99 6.16 19.32 6.435 ;
      RECT 20.01 6.16 20.34 6.435 ;
      RECT 21.54 6.16 21.87 6.435 ;
      RECT 24.6 6.16 24.93 6.435 ;
      RECT 27.15 6.16 27.48 6.435 ;
      RECT 28.17 6.16 28.5 6.435 ;
      RECT 0.155 6.23 0.205 6.39 ;
      RECT 0.365 6.23 0.415 6.39 ;
      RECT 0.665 6.23 0.925 6.39 ;
      RECT 1.685 6.23 1.945 6.39 ;
      RECT 2.195 6.23 2.455 6.39 ;
      RECT 3.725 6.23 3.985 6.39 ;
      RECT 4.745 6.23 5.005 6.39 ;
      RECT 5.765 6.23 6.025 6.39 ;
      RECT 7.295 6.23 7.555 6.39 ;
      RECT 7.805 6.23 8.065 6.39 ;
      RECT 8.315 6.23 8.575 6.39 ;
      RECT 9.335 6.23 9.595 6.39 ;
      RECT 16.475 6.23 16.525 6.39 ;
      RECT 16.685 6.23 16.735 6.39 ;
      RECT 18.005 6.23 18.265 6.39 ;
      RECT 19.535 6.23 19.795 6.39 ;
      RECT 20.555 6.23 20.815 6.39 ;
      RECT 22.085 6.23 22.345 6.39 ;
      RECT 23.105 6.23 23.365 6.39 ;
      RECT 24.125 6.23 24.385 6.39 ;
      RECT 25.655 6.23 25.915 6.39 ;
      RECT 26.165 6.23 26.425 6.39 ;
      RECT 26.675 6.23 26.935 6.39 ;
      RECT 27.695 6.23 27.955 6.39 ;
      RECT 28.715 6.23 28.975 6.39 ;
      RECT 29.225 6.23 29.485 6.39 ;
      RECT 0.715 6.39 0.875 6.435 ;
      RECT 1.735 6.39 1.895 6.435 ;
      RECT 2.245 6.39 2.405 6.435 ;
      RECT 3.775 6.39 3.935 6.435 ;
      RECT 4.795 6.39 4.955 6.435 ;
      RECT 5.815 6.39 5.975 6.435 ;
      RECT 7.345 6.39 7.505 6.435 ;
      RECT 7.855 6.39 8.015 6.435 ;
      RECT 8.365 6.39 8.525 6.435 ;
      RECT 9.385 6.39 9.545 6.435 ;
      RECT 18.055 6.39 18.215 6.435 ;
      RECT 19.585 6.39 19.745 6.435 ;
      RECT 20.605 6.39 20.765 6.435 ;
      RECT 22.135 6.39 22.295 6.435 ;
      RECT 23.155 6.39 23.315 6.435 ;
      RECT 24.175 6.39 24.335 6.435 ;
      RECT 25.705 6.39 25.865 6.435 ;
      RECT 26.215 6.39 26.375 6.435 ;
      RECT 26.725 6.39 26.885 6.435 ;
      RECT 27.745 6.39 27.905 6.435 ;
      RECT 28.765 6.39 28.925 6.435 ;
      RECT 29.275 6.39 29.435 6.435 ;
      RECT 15.965 6.995 16.225 7.005 ;
      RECT 16.985 6.995 17.245 7.005 ;
      RECT 19.025 6.995 19.285 7.005 ;
      RECT 20.045 6.995 20.305 7.23 ;
      RECT 15.965 7.005 20.045 7.23 ;
  END
END SSK_DFFR_X1
END LIBRARY
