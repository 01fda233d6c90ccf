# BUF_X4, written by zone-knit build from cells/BUF_X4.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO BUF_X4
  CLASS CORE ;
  FOREIGN BUF_X4 ;
  ORIGIN 0 0 ;
  SIZE 2.3 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.725 1.68 1.895 1.68 1.895 1.785 2.155 1.785 2.155 1.955 1.895 1.955 1.895 2.01 1.725 2.01 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 2.805 0.2 2.805 0.2 2.465 1 2.465 1 2.635 0.37 2.635 0.37 3.82 0.2 3.82 0.2 2.975 0.145 2.975 ;
        RECT 1.04 0.26 1.21 0.935 ;
        RECT 1.04 2.81 1.21 3.82 ;
      LAYER met1 ;
        POLYGON 0.8 2.405 1.03 2.405 1.03 2.28 1.055 2.28 1.055 0.995 1.01 0.995 1.01 0.705 1.24 0.705 1.24 0.995 1.195 0.995 1.195 3.085 1.24 3.085 1.24 3.375 1.01 3.375 1.01 3.085 1.055 3.085 1.055 2.82 1.03 2.82 1.03 2.695 0.8 2.695 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.605 3.995 0.605 3.485 0.62 3.485 0.62 2.83 0.79 2.83 0.79 3.995 1.46 3.995 1.46 2.83 1.63 2.83 1.63 3.995 2.3 3.995 2.3 4.165 0 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 2.3 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 -0.085 2.3 -0.085 2.3 0.085 1.63 0.085 1.63 0.61 1.46 0.61 1.46 0.085 0.79 0.085 0.79 0.91 0.62 0.91 0.62 0.595 0.605 0.595 0.605 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 2.3 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 2.3 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 2.3 2.04 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.41 1.68 0.58 1.68 0.58 1.785 0.83 1.785 0.83 1.68 1 1.68 1 1.785 1.245 1.785 1.245 1.105 1.935 1.105 1.935 0.3 2.105 0.3 2.105 1.275 1.415 1.275 1.415 2.465 2.105 2.465 2.105 3.82 1.935 3.82 1.935 2.635 1.245 2.635 1.245 1.955 1 1.955 1 2.01 0.83 2.01 0.83 1.955 0.58 1.955 0.58 2.01 0.41 2.01 ;
  END
END BUF_X4

END LIBRARY
