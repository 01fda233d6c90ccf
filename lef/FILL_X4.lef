# FILL_X4, written by zone-knit build from cells/FILL_X4.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO FILL_X4
  CLASS CORE SPACER ;
  FOREIGN FILL_X4 ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 3.995 1.84 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 1.84 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 -0.085 1.84 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 1.84 0.24 ;
    END
  END VGND
END FILL_X4

END LIBRARY
