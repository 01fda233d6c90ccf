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
        RECT 0.685 2.465 0.855 3.75 ;
        POLYGON 1.065 1.105 1.525 1.105 1.525 0.275 1.695 0.275 1.695 1.275 1.065 1.275 ;
        RECT 1.525 2.465 1.695 3.75 ;
      LAYER met1 ;
        POLYGON 0.625 2.405 0.915 2.405 0.915 2.48 1.08 2.48 1.08 1.335 1.005 1.335 1.005 1.045 1.295 1.045 1.295 1.335 1.22 1.335 1.22 2.48 1.465 2.48 1.465 2.405 1.755 2.405 1.755 2.695 1.465 2.695 1.465 2.62 0.915 2.62 0.915 2.695 0.625 2.695 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 2.365 3.995 2.365 2.74 2.535 2.74 2.535 3.995 3.22 3.995 3.22 4.165 0 4.165 ;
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
        POLYGON 0 -0.085 3.22 -0.085 3.22 0.085 2.535 0.085 2.535 0.615 2.365 0.615 2.365 0.085 0.775 0.085 0.775 0.32 0.855 0.32 0.855 0.99 0.685 0.99 0.685 0.595 0.605 0.595 0.605 0.085 0 0.085 ;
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
        RECT 0.265 2.74 0.435 3.75 ;
        POLYGON 1.065 3.145 1.105 3.145 1.105 2.74 1.275 2.74 1.275 3.75 1.105 3.75 1.105 3.315 1.065 3.315 ;
        RECT 1.945 2.74 2.115 3.75 ;
        RECT 2.785 2.74 2.955 3.75 ;
      LAYER met1 ;
        POLYGON 0.205 3.085 0.495 3.085 0.495 3.16 1.005 3.16 1.005 3.085 1.295 3.085 1.295 3.16 1.885 3.16 1.885 3.085 2.175 3.085 2.175 3.16 2.725 3.16 2.725 3.085 3.015 3.085 3.015 3.375 2.725 3.375 2.725 3.3 2.175 3.3 2.175 3.375 1.885 3.375 1.885 3.3 1.295 3.3 1.295 3.375 1.005 3.375 1.005 3.3 0.495 3.3 0.495 3.375 0.205 3.375 ;
  END
END AOI21_X1

END LIBRARY
