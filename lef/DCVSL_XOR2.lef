# DCVSL_XOR2, written by zone-knit build from cells/DCVSL_XOR2.spice
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO DCVSL_XOR2
  CLASS CORE ;
  FOREIGN DCVSL_XOR2 ;
  ORIGIN 0 0 ;
  SIZE 6.9 BY 4.08 ;
  SYMMETRY X Y ;
  SITE zk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.46 1.68 1.63 1.68 1.63 1.785 1.695 1.785 1.695 2.125 1.78 2.125 1.78 2.465 3.7 2.465 3.7 2.635 1.61 2.635 1.61 2.295 1.525 2.295 1.525 2.01 1.46 2.01 ;
        POLYGON 3.825 1.785 3.86 1.785 3.86 1.68 4.03 1.68 4.03 2.01 3.86 2.01 3.86 1.955 3.825 1.955 ;
      LAYER met1 ;
        POLYGON 3.5 2.405 3.84 2.405 3.84 2.015 3.795 2.015 3.795 1.725 4.025 1.725 4.025 2.015 3.98 2.015 3.98 2.62 3.73 2.62 3.73 2.695 3.5 2.695 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.94 1.68 1.985 1.68 1.985 1.445 2.155 1.445 2.155 1.955 2.11 1.955 2.11 2.01 1.94 2.01 ;
        POLYGON 3.365 1.445 3.535 1.445 3.535 1.68 3.55 1.68 3.55 2.01 3.38 2.01 3.38 1.955 3.365 1.955 ;
      LAYER met1 ;
        POLYGON 1.955 1.385 2.185 1.385 2.185 1.46 3.335 1.46 3.335 1.385 3.565 1.385 3.565 1.675 3.335 1.675 3.335 1.6 2.185 1.6 2.185 1.675 1.955 1.675 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.98 1.68 1.15 1.68 1.15 1.785 1.235 1.785 1.235 2.805 3.07 2.805 3.07 2.975 1.065 2.975 1.065 2.01 0.98 2.01 ;
        RECT 2.9 1.68 3.07 2.295 ;
      LAYER met1 ;
        POLYGON 2.87 2.065 3.1 2.065 3.1 2.355 3.055 2.355 3.055 2.745 3.1 2.745 3.1 3.035 2.87 3.035 2.87 2.745 2.915 2.745 2.915 2.355 2.87 2.355 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.42 1.68 2.59 1.68 2.59 1.785 2.615 1.785 2.615 2.295 2.445 2.295 2.445 2.01 2.42 2.01 ;
        POLYGON 2.445 3.145 4.285 3.145 4.285 2.805 4.455 2.805 4.455 3.315 2.445 3.315 ;
        POLYGON 4.285 1.785 4.34 1.785 4.34 1.68 4.51 1.68 4.51 2.01 4.455 2.01 4.455 2.295 4.285 2.295 ;
      LAYER met1 ;
        POLYGON 2.415 2.065 2.645 2.065 2.645 2.355 2.6 2.355 2.6 3.085 2.645 3.085 2.645 3.375 2.415 3.375 2.415 3.085 2.46 3.085 2.46 2.355 2.415 2.355 ;
        POLYGON 4.255 2.065 4.485 2.065 4.485 2.355 4.44 2.355 4.44 2.745 4.485 2.745 4.485 3.035 4.255 3.035 4.255 2.745 4.3 2.745 4.3 2.355 4.255 2.355 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.385 0.3 6.555 0.3 6.555 0.425 6.755 0.425 6.755 2.635 6.555 2.635 6.555 3.82 6.385 3.82 6.385 2.465 6.585 2.465 6.585 0.765 6.555 0.765 6.555 0.63 6.385 0.63 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.145 0.425 0.35 0.425 0.35 0.3 0.52 0.3 0.52 0.63 0.35 0.63 0.35 0.765 0.315 0.765 0.315 2.465 0.52 2.465 0.52 3.82 0.35 3.82 0.35 2.635 0.145 2.635 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 3.995 0.77 3.995 0.77 3.47 0.94 3.47 0.94 3.995 5.91 3.995 5.91 3.47 6.08 3.47 6.08 3.995 6.9 3.995 6.9 4.165 0 4.165 ;
      LAYER met1 ;
        RECT 0 3.84 6.9 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0 -0.085 6.9 -0.085 6.9 0.085 4.66 0.085 4.66 0.61 4.49 0.61 4.49 0.085 2.74 0.085 2.74 0.91 2.57 0.91 2.57 0.085 0.94 0.085 0.94 0.61 0.77 0.61 0.77 0.085 0 0.085 ;
      LAYER met1 ;
        RECT 0 -0.24 6.9 0.24 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 2.04 6.9 4.08 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 6.9 2.04 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        POLYGON 0.5 1.68 0.605 1.68 0.605 1.105 1.525 1.105 1.525 0.765 1.61 0.765 1.61 0.26 1.78 0.26 1.78 0.93 1.695 0.93 1.695 1.105 4.915 1.105 4.915 1.68 4.99 1.68 4.99 1.785 5.375 1.785 5.375 2.465 5.66 2.465 5.66 3.78 5.49 3.78 5.49 2.635 5.205 2.635 5.205 1.955 4.99 1.955 4.99 2.01 4.82 2.01 4.82 1.955 4.745 1.955 4.745 1.275 0.775 1.275 0.775 1.955 0.67 1.955 0.67 2.01 0.5 2.01 ;
        POLYGON 3.53 0.26 3.7 0.26 3.7 0.765 4.03 0.765 4.03 0.935 3.53 0.935 ;
        POLYGON 4.745 0.765 5.835 0.765 5.835 1.68 5.87 1.68 5.87 1.785 6.175 1.785 6.175 1.68 6.345 1.68 6.345 2.01 6.175 2.01 6.175 1.955 5.87 1.955 5.87 2.01 5.7 2.01 5.7 1.955 5.665 1.955 5.665 0.935 4.745 0.935 ;
        POLYGON 4.745 2.465 4.99 2.465 4.99 2.805 5.14 2.805 5.14 3.78 4.97 3.78 4.97 2.975 4.82 2.975 4.82 2.635 4.745 2.635 ;
      LAYER met1 ;
        POLYGON 3.83 0.705 4.06 0.705 4.06 0.78 4.715 0.78 4.715 0.705 4.945 0.705 4.945 0.995 4.9 0.995 4.9 2.405 4.945 2.405 4.945 2.695 4.715 2.695 4.715 2.405 4.76 2.405 4.76 0.995 4.715 0.995 4.715 0.92 4.06 0.92 4.06 0.995 3.83 0.995 ;
  END
END DCVSL_XOR2

END LIBRARY
