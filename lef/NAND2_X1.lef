# NAND2_X1, written by zone-knit build from cells/NAND2_X1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO NAND2_X1
  CLASS CORE ;
  FOREIGN NAND2_X1 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 1.785 0.365 1.785 0.365 1.68 0.535 1.68 0.535 2.01 0.365 2.01 0.365 1.955 0.145 1.955 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.845 1.68 1.015 1.68 1.015 1.785 1.235 1.785 1.235 1.955 1.015 1.955 1.015 2.01 0.845 2.01 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 0.765 0.185 0.765 0.185 0.32 0.355 0.32 0.355 0.765 0.775 0.765 0.775 1.275 0.605 1.275 0.605 0.935 0.355 0.935 0.355 0.99 0.185 0.99 0.185 0.935 0.145 0.935 ;
        RECT 0.605 2.465 0.775 3.75 ;
      LAYER met1 ;
        POLYGON 0.545 1.045 0.835 1.045 0.835 1.335 0.76 1.335 0.76 2.405 0.835 2.405 0.835 2.695 0.545 2.695 0.545 2.405 0.62 2.405 0.62 1.335 0.545 1.335 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.145 3.995 0.145 3.485 0.185 3.485 0.185 2.74 0.355 2.74 0.355 3.75 0.315 3.75 0.315 3.995 1.025 3.995 1.025 2.74 1.195 2.74 1.195 3.995 1.38 3.995 1.38 4.165 0 4.165 ;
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
        POLYGON 0 -0.085 1.38 -0.085 1.38 0.085 1.195 0.085 1.195 0.99 1.025 0.99 1.025 0.085 0 0.085 ;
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
END NAND2_X1

END LIBRARY
