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
        RECT 0.34 0.53 0.5 1.34 ;
        RECT 0.34 0.76 0.5 1.34 ;
        RECT 0.34 0.76 0.92 0.92 ;
        RECT 0.34 1.18 0.92 1.34 ;
        RECT 0.34 2.02 0.5 2.6 ;
        RECT 0.34 2.02 0.5 3.15 ;
        RECT 0.34 2.02 0.92 2.18 ;
        RECT 0.34 2.44 0.5 3.02 ;
        RECT 0.695 1.155 0.985 1.365 ;
        RECT 0.695 1.995 0.985 2.205 ;
        RECT 0.76 0.76 0.92 1.34 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.6 0.735 3.02 0.945 ;
        RECT 1.6 0.76 1.76 1.34 ;
        RECT 1.6 0.76 2.18 0.92 ;
        RECT 1.6 1.18 2.18 1.34 ;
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
        RECT 0.71 1.6 0.97 1.76 ;
        RECT 0.76 1.6 1.34 1.76 ;
        RECT 1.18 1.6 1.76 1.76 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.575 1.575 1.785 2.205 ;
        RECT 1.575 1.955 1.785 2.245 ;
        RECT 1.6 1.575 3.02 1.785 ;
        RECT 1.6 1.6 2.18 1.76 ;
        RECT 1.6 2.02 1.76 2.6 ;
        RECT 1.6 2.02 2.18 2.18 ;
        RECT 1.6 2.44 1.76 3.02 ;
        RECT 1.6 2.44 2.18 2.6 ;
        RECT 1.6 2.86 2.18 3.02 ;
        RECT 1.995 2.375 2.205 2.665 ;
        RECT 1.995 2.415 2.205 3.045 ;
        RECT 1.995 2.415 2.625 2.625 ;
        RECT 1.995 2.795 2.205 3.085 ;
        RECT 2.02 1.6 2.18 2.18 ;
        RECT 2.02 1.6 2.6 1.76 ;
        RECT 2.02 2.02 2.18 2.6 ;
        RECT 2.415 2.375 2.625 2.665 ;
        RECT 2.415 2.415 3.045 2.625 ;
        RECT 2.44 1.6 3.02 1.76 ;
        RECT 2.835 2.375 3.045 2.665 ;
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
      RECT 0.74 1.105 0.94 1.415 ;
      RECT 0.74 1.16 0.94 1.78 ;
      RECT 0.74 1.16 1.36 1.36 ;
      RECT 0.74 1.58 0.94 2.2 ;
      RECT 0.74 1.945 0.94 2.255 ;
      RECT 1.16 1.16 1.78 1.36 ;
      RECT 1.525 1.16 1.835 1.36 ;
      RECT 1.525 1.58 1.835 1.78 ;
      RECT 1.58 1.58 1.78 2.2 ;
      RECT 1.58 1.945 1.78 2.255 ;
      RECT 2 2.365 2.2 2.675 ;
      RECT 2 2.42 2.2 3.04 ;
      RECT 2 2.42 2.62 2.62 ;
      RECT 2 2.785 2.2 3.095 ;
      RECT 2.42 2.365 2.62 2.675 ;
      RECT 2.42 2.42 3.04 2.62 ;
      RECT 2.84 2.365 3.04 2.675 ;
  END
END dalyx_clkinv_1

END LIBRARY
