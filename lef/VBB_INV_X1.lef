# VBB_INV_X1, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO VBB_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN VBB_INV_X1 0 0 ;
  SIZE 3.84 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 4.49 0.8 5.17 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 6.64 3.75 6.8 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.76 3.75 0.92 ;
    END
  END SB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 1.125 1.405 1.99 ;
        RECT 3.285 1.125 3.445 2.15 ;
        RECT 1.245 1.99 3.285 2.15 ;
        RECT 2.08 2.15 2.425 2.18 ;
        RECT 2.265 2.18 2.425 6.435 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 6.995 1.455 7.41 ;
        RECT 0 7.41 3.84 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 3.84 0.15 ;
        RECT 0.44 0.15 0.7 0.565 ;
        RECT 2.215 0.15 2.475 0.565 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.755 1.125 1.915 1.65 ;
      RECT 2.21 1.125 2.48 1.47 ;
      RECT 2.775 1.125 2.935 1.81 ;
      RECT 1.755 1.65 2.775 1.81 ;
      RECT 1.755 2.68 1.915 6.435 ;
      RECT 1.245 2.83 1.755 3.09 ;
      RECT 1.195 5.9 1.455 6.435 ;
  END
END VBB_INV_X1
END LIBRARY
