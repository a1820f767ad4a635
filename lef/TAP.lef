# TAP, written by ssvbb.build; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO TAP
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN TAP 0 0 ;
  SIZE 0.96 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ssvbb_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 6.995 0.61 7.41 ;
        RECT 0 7.41 0.96 7.71 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 0.96 0.15 ;
        RECT 0.35 0.15 0.61 0.565 ;
    END
  END VSS
END TAP
END LIBRARY
