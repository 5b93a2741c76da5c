VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_clkinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_clkinv_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.675 0.695 0.885 0.985 ;
        RECT 0.675 2.795 0.885 3.085 ;
        RECT 0.7 0.76 1.28 0.92 ;
        RECT 0.7 1.995 2.12 2.205 ;
        RECT 0.7 2.02 0.86 2.6 ;
        RECT 0.7 2.02 1.28 2.18 ;
        RECT 0.7 2.44 0.86 3.02 ;
        RECT 1.12 0.53 1.28 1.34 ;
        RECT 1.12 0.76 1.28 1.34 ;
        RECT 1.12 2.02 1.28 2.6 ;
        RECT 1.12 2.02 1.28 3.15 ;
        RECT 1.12 2.02 1.7 2.18 ;
        RECT 1.12 2.44 1.28 3.02 ;
        RECT 1.12 2.86 1.7 3.02 ;
        RECT 1.54 2.02 2.12 2.18 ;
        RECT 1.54 2.44 1.7 3.02 ;
        RECT 1.54 2.44 2.12 2.6 ;
        RECT 1.96 2.02 2.12 2.6 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 1.6 0.91 1.76 ;
        RECT 0.7 1.575 2.12 1.785 ;
        RECT 0.7 1.6 1.28 1.76 ;
        RECT 1.12 1.6 1.7 1.76 ;
        RECT 1.54 1.18 1.7 1.76 ;
        RECT 1.54 1.18 2.12 1.34 ;
        RECT 1.54 1.6 2.12 1.76 ;
        RECT 1.96 1.18 2.12 1.76 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0.28 2.21 0.44 3.561 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.28 0.219 0.44 1.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.26 0.74 0.46 1.36 ;
      RECT 0.26 0.74 0.88 0.94 ;
      RECT 0.26 1.16 0.46 1.78 ;
      RECT 0.26 1.58 0.46 2.2 ;
      RECT 0.26 2 0.46 2.62 ;
      RECT 0.26 2.42 0.46 3.04 ;
      RECT 0.26 2.84 0.88 3.04 ;
      RECT 0.68 0.685 0.88 0.995 ;
      RECT 0.68 2.785 0.88 3.095 ;
  END
END dalyx_clkinv_1

END LIBRARY
