# FILL_X2, written by zone-knit build from cells/FILL_X2.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO FILL_X2
  CLASS CORE SPACER ;
  FOREIGN FILL_X2 ;
  ORIGIN 0 0 ;
  SIZE 0.92 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 3.995 0.92 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 0.92 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 0.92 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 0.92 0.24 ;
    END
  END VGND
END FILL_X2

END LIBRARY
