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
        RECT 0.605 1.785 0.775 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.815 0.275 0.985 0.615 ;
        RECT 0.815 0.425 1.235 0.595 ;
        RECT 0.815 2.465 0.985 2.975 ;
        RECT 0.815 2.465 1.235 2.635 ;
        RECT 0.815 2.635 0.985 2.74 ;
        RECT 0.815 2.74 0.985 3.75 ;
        RECT 0.985 0.425 1.065 0.615 ;
        RECT 0.985 2.465 1.065 2.635 ;
        RECT 0.985 2.635 1.065 2.74 ;
        RECT 1.065 0.425 1.235 0.935 ;
        RECT 1.065 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.235 1.275 ;
        RECT 1.065 1.105 1.235 1.615 ;
        RECT 1.065 1.445 1.235 1.955 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 1.065 2.125 1.235 2.635 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0 3.995 1.38 4.165 ;
        RECT 0.395 2.74 0.565 3.75 ;
        RECT 0.395 3.485 0.565 3.995 ;
        RECT 0.395 3.75 0.565 3.825 ;
        RECT 0.395 3.825 0.565 4.165 ;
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
        RECT 0 -0.085 1.38 0.085 ;
        RECT 0.395 -0.085 0.565 0.255 ;
        RECT 0.395 0.085 0.565 0.595 ;
        RECT 0.395 0.255 0.565 0.275 ;
        RECT 0.395 0.275 0.565 0.615 ;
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
