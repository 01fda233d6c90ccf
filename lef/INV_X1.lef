# INV_X1, written by zone-knit build from cells/INV_X1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_X1
  CLASS CORE ;
  FOREIGN INV_X1 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.68 0.775 2.01 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.815 0.3 0.985 0.3 0.985 0.425 1.235 0.425 1.235 2.635 0.985 2.635 0.985 3.82 0.815 3.82 0.815 2.465 1.065 2.465 1.065 0.765 0.985 0.765 0.985 0.63 0.815 0.63 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.395 3.995 0.395 2.83 0.565 2.83 0.565 3.995 1.38 3.995 1.38 4.165 0 4.165 ;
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
        POLYGON 0 -0.085 1.38 -0.085 1.38 0.085 0.565 0.085 0.565 0.61 0.395 0.61 0.395 0.085 0 0.085 ;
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
END INV_X1

END LIBRARY
