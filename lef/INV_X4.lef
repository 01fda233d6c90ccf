# INV_X4, written by zone-knit build from cells/INV_X4.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO INV_X4
  CLASS CORE ;
  FOREIGN INV_X4 ;
  ORIGIN 0 0 ;
  SIZE 1.84 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.415 1.68 0.585 1.68 0.585 1.785 0.835 1.785 0.835 1.68 1.005 1.68 1.005 1.785 1.255 1.785 1.255 1.68 1.425 1.68 1.425 2.01 1.255 2.01 1.255 1.955 1.005 1.955 1.005 2.01 0.835 2.01 0.835 1.955 0.585 1.955 0.585 2.01 0.415 2.01 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.605 2.805 0.625 2.805 0.625 2.465 1.635 2.465 1.635 3.82 1.465 3.82 1.465 2.635 0.795 2.635 0.795 3.82 0.625 3.82 0.625 2.975 0.605 2.975 ;
        RECT 1.045 0.26 1.215 1.275 ;
      LAYER met1 ;
        POLYGON 1.015 1.045 1.245 1.045 1.245 1.335 1.2 1.335 1.2 2.405 1.245 2.405 1.245 2.695 1.015 2.695 1.015 2.405 1.06 2.405 1.06 1.335 1.015 1.335 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.145 3.995 0.145 3.485 0.205 3.485 0.205 2.83 0.375 2.83 0.375 3.995 1.045 3.995 1.045 2.83 1.215 2.83 1.215 3.995 1.84 3.995 1.84 4.165 0 4.165 ;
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
        POLYGON 0 -0.085 1.84 -0.085 1.84 0.085 1.635 0.085 1.635 0.91 1.465 0.91 1.465 0.085 0.795 0.085 0.795 0.91 0.625 0.91 0.625 0.595 0.605 0.595 0.605 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 1.84 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 1.84 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 1.84 2.04 ;
    END
  END VNB
END INV_X4

END LIBRARY
