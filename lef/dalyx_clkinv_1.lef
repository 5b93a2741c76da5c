VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_clkinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_clkinv_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 1.115 0.525 1.405 ;
        RECT 0.315 1.155 0.525 1.785 ;
        RECT 0.315 1.535 0.525 1.825 ;
        RECT 0.315 2.375 0.525 2.665 ;
        RECT 0.315 2.415 0.525 3.045 ;
        RECT 0.315 2.795 0.525 3.085 ;
        RECT 0.34 0.53 0.5 1.34 ;
        RECT 0.34 0.76 0.5 1.34 ;
        RECT 0.34 0.76 0.92 0.92 ;
        RECT 0.34 1.18 0.92 1.34 ;
        RECT 0.34 1.6 0.5 2.18 ;
        RECT 0.34 2.02 0.5 2.6 ;
        RECT 0.34 2.02 0.5 3.15 ;
        RECT 0.34 2.44 0.92 2.6 ;
        RECT 0.735 0.695 0.945 0.985 ;
        RECT 0.76 0.76 0.92 1.34 ;
        RECT 1.575 0.695 1.785 0.985 ;
        RECT 1.575 2.375 1.785 2.665 ;
        RECT 1.575 2.415 1.785 3.045 ;
        RECT 1.575 2.795 1.785 3.085 ;
        RECT 1.6 0.735 3.02 0.945 ;
        RECT 1.6 0.76 1.76 1.34 ;
        RECT 1.6 0.76 2.18 0.92 ;
        RECT 1.6 1.18 2.18 1.34 ;
        RECT 1.6 2.02 1.76 2.6 ;
        RECT 1.6 2.86 2.18 3.02 ;
        RECT 2.02 0.76 2.18 1.34 ;
        RECT 2.02 0.76 2.6 0.92 ;
        RECT 2.02 1.18 2.6 1.34 ;
        RECT 2.44 0.76 2.6 1.34 ;
        RECT 2.44 0.76 3.02 0.92 ;
        RECT 2.44 1.18 3.02 1.34 ;
        RECT 2.86 0.76 3.02 1.34 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 1.55 0.92 1.81 ;
        RECT 0.76 1.575 2.18 1.785 ;
        RECT 0.76 1.6 1.34 1.76 ;
        RECT 1.18 1.6 1.76 1.76 ;
        RECT 1.6 1.6 2.18 1.76 ;
        RECT 2.02 1.6 2.18 2.18 ;
        RECT 2.02 1.6 2.6 1.76 ;
        RECT 2.02 2.02 2.18 2.6 ;
        RECT 2.02 2.02 2.6 2.18 ;
        RECT 2.02 2.44 2.6 2.6 ;
        RECT 2.415 1.535 2.625 1.825 ;
        RECT 2.415 1.575 3.045 1.785 ;
        RECT 2.415 2.375 2.625 2.665 ;
        RECT 2.415 2.415 2.625 3.045 ;
        RECT 2.415 2.415 3.045 2.625 ;
        RECT 2.415 2.795 2.625 3.085 ;
        RECT 2.44 1.6 2.6 2.18 ;
        RECT 2.44 2.02 2.6 2.6 ;
        RECT 2.44 2.02 3.02 2.18 ;
        RECT 2.44 2.86 3.02 3.02 ;
        RECT 2.835 1.535 3.045 1.825 ;
        RECT 2.835 2.375 3.045 2.665 ;
        RECT 2.86 1.6 3.02 2.18 ;
        RECT 2.86 2.02 3.02 2.6 ;
        RECT 2.86 2.44 3.02 3.02 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.18 2.21 1.34 3.561 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.18 0.219 1.34 1.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.32 1.105 0.52 1.415 ;
      RECT 0.32 1.16 0.52 1.78 ;
      RECT 0.32 1.525 0.52 1.835 ;
      RECT 0.32 2.365 0.52 2.675 ;
      RECT 0.32 2.42 0.52 3.04 ;
      RECT 0.32 2.42 0.94 2.62 ;
      RECT 0.32 2.785 0.52 3.095 ;
      RECT 0.32 2.84 0.94 3.04 ;
      RECT 0.74 0.685 0.94 0.995 ;
      RECT 0.74 0.74 1.36 0.94 ;
      RECT 0.74 2.42 0.94 3.04 ;
      RECT 0.74 2.42 1.36 2.62 ;
      RECT 0.74 2.84 1.36 3.04 ;
      RECT 1.16 0.74 1.78 0.94 ;
      RECT 1.16 2.42 1.36 3.04 ;
      RECT 1.16 2.42 1.78 2.62 ;
      RECT 1.16 2.84 1.78 3.04 ;
      RECT 1.58 0.685 1.78 0.995 ;
      RECT 1.58 2.365 1.78 2.675 ;
      RECT 1.58 2.42 1.78 3.04 ;
      RECT 1.58 2.785 1.78 3.095 ;
      RECT 2.42 1.525 2.62 1.835 ;
      RECT 2.42 1.58 3.04 1.78 ;
      RECT 2.42 2.365 2.62 2.675 ;
      RECT 2.42 2.42 2.62 3.04 ;
      RECT 2.42 2.42 3.04 2.62 ;
      RECT 2.42 2.785 2.62 3.095 ;
      RECT 2.84 1.525 3.04 1.835 ;
      RECT 2.84 2.365 3.04 2.675 ;
  END
END dalyx_clkinv_1

END LIBRARY
