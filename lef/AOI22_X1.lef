# AOI22_X1, written by zone-knit build from cells/AOI22_X1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO AOI22_X1
  CLASS CORE ;
  FOREIGN AOI22_X1 ;
  ORIGIN 0 0 ;
  SIZE 4.14 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.385 1.68 1.555 1.68 1.555 1.785 1.745 1.785 1.745 1.68 1.915 1.68 1.915 2.01 1.745 2.01 1.745 1.955 1.555 1.955 1.555 2.01 1.385 2.01 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.515 1.68 0.685 1.68 0.685 1.785 0.905 1.785 0.905 1.68 1.075 1.68 1.075 2.01 0.905 2.01 0.905 1.955 0.685 1.955 0.685 2.01 0.515 2.01 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.225 1.68 2.395 1.68 2.395 1.785 2.585 1.785 2.585 1.68 2.755 1.68 2.755 2.01 2.585 2.01 2.585 1.955 2.395 1.955 2.395 2.01 2.225 2.01 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.065 1.68 3.235 1.68 3.235 1.785 3.455 1.785 3.455 1.68 3.625 1.68 3.625 2.01 3.455 2.01 3.455 1.955 3.235 1.955 3.235 2.01 3.065 2.01 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 1.105 1.525 1.105 1.525 0.765 1.565 0.765 1.565 0.26 1.735 0.26 1.735 0.93 1.695 0.93 1.695 1.275 0.315 1.275 0.315 2.465 1.695 2.465 1.695 2.81 1.735 2.81 1.735 3.82 1.565 3.82 1.565 2.975 1.525 2.975 1.525 2.635 0.895 2.635 0.895 3.82 0.725 3.82 0.725 2.635 0.145 2.635 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 2.405 3.995 2.405 2.83 2.575 2.83 2.575 3.995 3.245 3.995 3.245 2.83 3.415 2.83 3.415 3.995 4.14 3.995 4.14 4.165 0 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 4.14 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 -0.085 4.14 -0.085 4.14 0.085 3.415 0.085 3.415 0.91 3.245 0.91 3.245 0.085 0.895 0.085 0.895 0.91 0.725 0.91 0.725 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 4.14 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 4.14 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 4.14 2.04 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.305 2.805 0.475 3.82 ;
        POLYGON 1.065 2.805 1.235 2.805 1.235 2.81 1.315 2.81 1.315 3.82 1.145 3.82 1.145 2.975 1.065 2.975 ;
        POLYGON 1.985 2.465 3.835 2.465 3.835 3.82 3.665 3.82 3.665 2.635 2.995 2.635 2.995 3.82 2.825 3.82 2.825 2.635 2.155 2.635 2.155 3.82 1.985 3.82 ;
      LAYER met1 ;
        POLYGON 0.275 2.745 0.505 2.745 0.505 2.82 1.035 2.82 1.035 2.745 1.265 2.745 1.265 2.82 1.955 2.82 1.955 2.745 2.185 2.745 2.185 3.035 1.955 3.035 1.955 2.96 1.265 2.96 1.265 3.035 1.035 3.035 1.035 2.96 0.505 2.96 0.505 3.035 0.275 3.035 ;
  END
END AOI22_X1

END LIBRARY
