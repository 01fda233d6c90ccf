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
        POLYGON 0.845 1.68 1.015 1.68 1.015 1.785 1.235 1.785 1.235 1.955 1.015 1.955 1.015 2.01 0.845 2.01 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 1.785 0.365 1.785 0.365 1.68 0.535 1.68 0.535 2.01 0.365 2.01 0.365 1.955 0.145 1.955 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.605 1.105 1.025 1.105 1.025 0.26 1.195 0.26 1.195 0.765 1.235 0.765 1.235 0.935 1.195 0.935 1.195 1.275 0.605 1.275 ;
        RECT 0.605 2.465 0.775 3.82 ;
      LAYER met1 ;
        POLYGON 0.575 1.045 0.805 1.045 0.805 1.335 0.76 1.335 0.76 2.405 0.805 2.405 0.805 2.695 0.575 2.695 0.575 2.405 0.62 2.405 0.62 1.335 0.575 1.335 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.145 3.995 0.145 3.485 0.185 3.485 0.185 2.83 0.355 2.83 0.355 3.995 1.025 3.995 1.025 2.83 1.195 2.83 1.195 3.995 1.38 3.995 1.38 4.165 0 4.165 ;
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
        POLYGON 0 -0.085 1.38 -0.085 1.38 0.085 0.355 0.085 0.355 0.91 0.185 0.91 0.185 0.595 0.145 0.595 0.145 0.085 0 0.085 ;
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
