VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_clkinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_clkinv_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 1.155 0.445 1.365 ;
        RECT 0.155 1.995 0.445 2.205 ;
        RECT 0.22 0.53 0.38 1.34 ;
        RECT 0.22 0.76 0.38 1.34 ;
        RECT 0.22 0.76 0.8 0.92 ;
        RECT 0.22 1.18 0.8 1.34 ;
        RECT 0.22 2.02 0.38 2.6 ;
        RECT 0.22 2.02 0.38 3.15 ;
        RECT 0.22 2.02 0.8 2.18 ;
        RECT 0.22 2.44 0.38 3.02 ;
        RECT 0.22 2.44 0.8 2.6 ;
        RECT 0.22 2.86 0.8 3.02 ;
        RECT 0.64 0.76 0.8 1.34 ;
        RECT 0.64 2.02 0.8 2.6 ;
        RECT 0.64 2.44 0.8 3.02 ;
        RECT 2.715 1.115 2.925 1.405 ;
        RECT 2.715 1.155 2.925 1.785 ;
        RECT 2.715 1.535 2.925 1.825 ;
        RECT 2.74 1.18 3.32 1.34 ;
        RECT 2.74 1.6 3.32 1.76 ;
        RECT 3.16 0.76 3.32 1.34 ;
        RECT 3.16 1.18 3.32 1.76 ;
        RECT 3.16 1.18 3.74 1.34 ;
        RECT 3.16 1.575 4.58 1.785 ;
        RECT 3.16 1.6 3.74 1.76 ;
        RECT 3.58 1.18 3.74 1.76 ;
        RECT 3.58 1.6 4.16 1.76 ;
        RECT 4 1.6 4.58 1.76 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.6 0.85 1.76 ;
        RECT 0.64 1.575 2.06 1.785 ;
        RECT 0.64 1.6 1.22 1.76 ;
        RECT 1.06 1.6 1.64 1.76 ;
        RECT 1.48 1.6 1.64 2.18 ;
        RECT 1.48 1.6 2.06 1.76 ;
        RECT 1.48 2.02 1.64 2.6 ;
        RECT 1.48 2.02 2.06 2.18 ;
        RECT 1.48 2.44 1.64 3.02 ;
        RECT 1.48 2.44 2.06 2.6 ;
        RECT 1.48 2.86 2.06 3.02 ;
        RECT 1.9 1.6 2.06 2.18 ;
        RECT 1.9 1.6 2.48 1.76 ;
        RECT 1.9 2.02 2.06 2.6 ;
        RECT 1.9 2.02 2.48 2.18 ;
        RECT 1.9 2.44 2.06 3.02 ;
        RECT 1.9 2.44 2.48 2.6 ;
        RECT 1.9 2.86 2.48 3.02 ;
        RECT 2.32 1.18 2.48 1.76 ;
        RECT 2.32 1.6 2.48 2.18 ;
        RECT 2.32 2.02 2.48 2.6 ;
        RECT 2.32 2.44 2.48 3.02 ;
        RECT 2.32 2.86 2.9 3.02 ;
        RECT 2.74 2.86 3.32 3.02 ;
        RECT 3.16 2.44 3.32 3.02 ;
        RECT 3.16 2.44 3.74 2.6 ;
        RECT 3.16 2.86 3.74 3.02 ;
        RECT 3.58 2.02 3.74 2.6 ;
        RECT 3.58 2.02 4.16 2.18 ;
        RECT 3.58 2.44 3.74 3.02 ;
        RECT 3.58 2.44 4.16 2.6 ;
        RECT 3.58 2.86 4.16 3.02 ;
        RECT 4 2.02 4.16 2.6 ;
        RECT 4 2.44 4.16 3.02 ;
        RECT 4 2.86 4.58 3.02 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.06 2.21 1.22 3.561 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.06 0.219 1.22 1.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.2 1.105 0.4 1.415 ;
      RECT 0.2 1.16 0.4 1.78 ;
      RECT 0.2 1.58 0.4 2.2 ;
      RECT 0.2 1.945 0.4 2.255 ;
      RECT 0.2 2 0.82 2.2 ;
      RECT 0.62 2 0.82 2.62 ;
      RECT 0.62 2.42 1.24 2.62 ;
      RECT 1.04 2.42 1.66 2.62 ;
      RECT 1.46 2.42 2.08 2.62 ;
      RECT 1.88 2.42 2.5 2.62 ;
      RECT 2.3 1.16 2.5 1.78 ;
      RECT 2.3 1.16 2.92 1.36 ;
      RECT 2.3 1.58 2.5 2.2 ;
      RECT 2.3 1.58 2.92 1.78 ;
      RECT 2.3 2 2.5 2.62 ;
      RECT 2.3 2 2.92 2.2 ;
      RECT 2.72 1.105 2.92 1.415 ;
      RECT 2.72 1.16 2.92 1.78 ;
      RECT 2.72 1.525 2.92 1.835 ;
      RECT 2.72 1.58 2.92 2.2 ;
  END
END dalyx_clkinv_1

END LIBRARY
