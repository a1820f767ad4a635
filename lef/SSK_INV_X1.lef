# SSK_INV_X1, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO SSK_INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN SSK_INV_X1 0 0 ;
  SIZE 2.4 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.795 1.025 3.085 ;
    END
  END A
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 6.64 2.31 6.8 ;
    END
  END S
  PIN SB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.76 2.31 0.92 ;
    END
  END SB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.885 1.125 2.045 6.435 ;
        RECT 1.375 2.795 1.885 3.085 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 6.995 1.075 7.41 ;
        RECT 0 7.41 2.4 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 2.4 0.15 ;
        RECT 0.815 0.15 1.075 0.565 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.355 1.125 0.515 2.02 ;
      RECT 0.81 1.125 1.08 1.47 ;
      RECT 1.375 1.125 1.535 2.18 ;
      RECT 0.355 2.02 1.375 2.18 ;
      RECT 0.355 5.38 1.375 5.54 ;
      RECT 1.375 5.38 1.535 6.435 ;
      RECT 0.355 5.54 0.515 6.435 ;
      RECT 0.815 5.9 1.075 6.435 ;
  END
END SSK_INV_X1
END LIBRARY
