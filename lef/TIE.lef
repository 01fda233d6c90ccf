# TIE, written by zone-knit build from cells/TIE.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO TIE
  CLASS CORE ;
  FOREIGN TIE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.605 2.805 0.845 2.805 0.845 1.68 1.015 1.68 1.015 2.975 0.805 2.975 0.805 3.82 0.635 3.82 0.635 2.975 0.605 2.975 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.365 1.105 0.995 1.105 0.995 0.3 1.165 0.3 1.165 1.275 0.535 1.275 0.535 2.01 0.365 2.01 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.145 3.995 0.145 3.485 0.215 3.485 0.215 2.83 0.385 2.83 0.385 3.995 1.38 3.995 1.38 4.165 0 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 -0.085 1.38 -0.085 1.38 0.085 0.745 0.085 0.745 0.61 0.575 0.61 0.575 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 1.38 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.38 2.04 ;
    END
  END VNB
END TIE

END LIBRARY
