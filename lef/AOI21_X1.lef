# AOI21_X1, written by zone-knit build from cells/AOI21_X1.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO AOI21_X1
  CLASS CORE ;
  FOREIGN AOI21_X1 ;
  ORIGIN 0 0 ;
  SIZE 3.22 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.345 1.68 1.515 1.68 1.515 1.785 1.705 1.785 1.705 1.68 1.875 1.68 1.875 2.01 1.705 2.01 1.705 1.955 1.515 1.955 1.515 2.01 1.345 2.01 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.475 1.68 0.645 1.68 0.645 1.785 0.865 1.785 0.865 1.68 1.035 1.68 1.035 2.01 0.865 2.01 0.865 1.955 0.645 1.955 0.645 2.01 0.475 2.01 ;
    END
  END A2
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.185 1.68 2.355 1.68 2.355 1.785 2.575 1.785 2.575 1.68 2.745 1.68 2.745 2.01 2.575 2.01 2.575 1.955 2.355 1.955 2.355 2.01 2.185 2.01 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 1.105 1.525 1.105 1.525 0.3 1.695 0.3 1.695 1.275 0.315 1.275 0.315 1.615 0.145 1.615 ;
        POLYGON 0.145 2.125 0.315 2.125 0.315 2.465 1.695 2.465 1.695 3.82 1.525 3.82 1.525 2.635 0.775 2.635 0.775 2.81 0.855 2.81 0.855 3.82 0.685 3.82 0.685 2.975 0.605 2.975 0.605 2.635 0.145 2.635 ;
      LAYER met1 ;
        POLYGON 0.115 1.385 0.345 1.385 0.345 1.675 0.3 1.675 0.3 2.065 0.345 2.065 0.345 2.355 0.115 2.355 0.115 2.065 0.16 2.065 0.16 1.675 0.115 1.675 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 2.365 3.995 2.365 2.83 2.535 2.83 2.535 3.995 3.22 3.995 3.22 4.165 0 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 3.22 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 -0.085 3.22 -0.085 3.22 0.085 2.535 0.085 2.535 0.61 2.365 0.61 2.365 0.085 0.855 0.085 0.855 0.91 0.685 0.91 0.685 0.595 0.605 0.595 0.605 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 3.22 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 3.22 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 3.22 2.04 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.265 2.805 0.435 3.82 ;
        POLYGON 1.065 2.805 1.235 2.805 1.235 2.81 1.275 2.81 1.275 3.82 1.105 3.82 1.105 2.975 1.065 2.975 ;
        POLYGON 1.945 2.805 1.985 2.805 1.985 2.465 2.955 2.465 2.955 3.82 2.785 3.82 2.785 2.635 2.155 2.635 2.155 2.975 2.115 2.975 2.115 3.82 1.945 3.82 ;
      LAYER met1 ;
        POLYGON 0.235 2.745 0.465 2.745 0.465 2.82 1.035 2.82 1.035 2.745 1.265 2.745 1.265 2.82 1.915 2.82 1.915 2.745 2.145 2.745 2.145 3.035 1.915 3.035 1.915 2.96 1.265 2.96 1.265 3.035 1.035 3.035 1.035 2.96 0.465 2.96 0.465 3.035 0.235 3.035 ;
  END
END AOI21_X1

END LIBRARY
