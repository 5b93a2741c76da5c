VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_clkinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_clkinv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.53 0.455 1.13 ;
        RECT 0.295 0.53 0.455 3.09 ;
        RECT 0.295 2.21 0.455 3.15 ;
        RECT 0.295 2.93 0.455 3.09 ;
        RECT 0.335 0.735 0.625 1.05 ;
        RECT 0.4 0.735 0.56 1.05 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.57 0.895 1.73 ;
        RECT 0.685 1.57 1.1 1.73 ;
        RECT 0.815 1.57 1.105 1.785 ;
        RECT 0.88 1.57 1.04 1.785 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.94 2.21 1.1 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.94 -0.22 1.1 1.13 ;
    END
  END VSS
END dalyx_clkinv_1

END LIBRARY
