VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_detffp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_detffp_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.155 0.705 0.365 0.995 ;
        RECT 0.155 2.595 0.365 2.885 ;
        RECT 0.18 0.55 0.34 1.15 ;
        RECT 0.18 0.55 0.34 2.41 ;
        RECT 0.18 2.25 0.935 2.41 ;
        RECT 0.18 2.27 0.34 3.21 ;
        RECT 0.775 2.25 0.935 2.75 ;
        RECT 0.775 2.59 1.415 2.75 ;
        RECT 1.205 2.59 1.465 2.75 ;
        RECT 1.295 2.415 1.585 2.75 ;
        RECT 1.36 2.415 1.52 2.75 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.23 3.995 1.39 ;
        RECT 3.785 1.23 7.87 1.39 ;
        RECT 7.065 1.23 7.325 1.39 ;
        RECT 7.71 1.23 7.87 1.73 ;
        RECT 7.71 1.57 9.385 1.73 ;
        RECT 8.455 1.18 8.615 1.73 ;
        RECT 8.495 1.155 8.785 1.365 ;
        RECT 8.56 1.155 8.72 1.365 ;
        RECT 8.92 1.57 9.18 1.73 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.905 1.23 10.165 1.39 ;
        RECT 9.955 1.23 10.535 1.39 ;
        RECT 10.415 1.155 10.705 1.39 ;
        RECT 10.48 1.155 10.64 1.39 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
        RECT 0.725 3.07 0.985 3.23 ;
        RECT 0.775 3.07 0.935 4 ;
        RECT 2.905 2.68 3.065 4 ;
        RECT 4.55 2.68 4.71 4 ;
        RECT 5.655 3.07 5.915 3.23 ;
        RECT 5.705 3.07 5.865 4 ;
        RECT 10.375 2.68 10.535 4 ;
        RECT 11.35 3.07 11.61 3.23 ;
        RECT 11.4 3.07 11.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0.775 -0.22 0.935 1.15 ;
        RECT 2.855 0.55 3.115 0.71 ;
        RECT 2.905 -0.22 3.065 0.71 ;
        RECT 4.5 0.55 4.76 0.71 ;
        RECT 4.55 -0.22 4.71 0.71 ;
        RECT 5.655 0.55 5.915 0.71 ;
        RECT 5.705 -0.22 5.865 0.71 ;
        RECT 10.325 0.55 10.585 0.71 ;
        RECT 10.375 -0.22 10.535 0.71 ;
        RECT 11.35 0.55 11.61 0.71 ;
        RECT 11.4 -0.22 11.56 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.57 1.925 1.73 ;
      RECT 0.725 1.57 0.985 1.73 ;
      RECT 1.715 0.55 1.975 0.71 ;
      RECT 1.715 3.07 1.975 3.23 ;
      RECT 1.765 0.55 1.925 1.05 ;
      RECT 1.765 0.89 1.925 1.73 ;
      RECT 1.765 0.89 1.925 3.23 ;
      RECT 1.765 0.89 8.19 1.05 ;
      RECT 2.105 2.25 5.22 2.41 ;
      RECT 2.17 1.86 2.33 2.41 ;
      RECT 2.65 1.57 7.53 1.73 ;
      RECT 2.855 1.57 3.115 1.73 ;
      RECT 3.345 0.4 3.645 0.71 ;
      RECT 3.35 1.545 3.64 1.755 ;
      RECT 3.365 0.55 3.625 0.71 ;
      RECT 3.415 2.25 3.575 3.2 ;
      RECT 3.415 2.6 3.575 3.2 ;
      RECT 3.97 0.4 4.27 0.71 ;
      RECT 3.99 0.55 4.25 0.71 ;
      RECT 4.015 2.835 4.225 3.125 ;
      RECT 4.04 2.68 4.2 3.28 ;
      RECT 4.04 2.93 4.2 3.09 ;
      RECT 4.295 1.91 7.02 2.07 ;
      RECT 4.5 1.91 4.76 2.07 ;
      RECT 4.99 0.4 5.29 0.71 ;
      RECT 4.99 3.07 5.29 3.38 ;
      RECT 5.01 0.55 5.27 0.71 ;
      RECT 5.01 3.07 5.27 3.23 ;
      RECT 5.06 2.25 5.22 2.75 ;
      RECT 5.06 2.59 5.22 3.23 ;
      RECT 5.06 2.59 6.12 2.75 ;
      RECT 5.4 2.25 5.66 2.41 ;
      RECT 5.45 2.25 6.51 2.41 ;
      RECT 5.91 2.59 6.17 2.75 ;
      RECT 6.28 0.4 6.58 0.71 ;
      RECT 6.285 2.905 6.575 3.115 ;
      RECT 6.3 0.55 6.56 0.71 ;
      RECT 6.3 3.07 6.56 3.23 ;
      RECT 6.35 2.25 6.51 3.09 ;
      RECT 6.35 2.25 6.51 3.23 ;
      RECT 6.35 2.93 7.02 3.09 ;
      RECT 6.79 0.4 7.09 0.71 ;
      RECT 6.81 0.55 7.07 0.71 ;
      RECT 6.835 2.755 7.045 3.045 ;
      RECT 6.86 1.91 7.02 2.41 ;
      RECT 6.86 2.25 9.725 2.41 ;
      RECT 6.86 2.6 7.02 3.2 ;
      RECT 7.32 0.55 7.58 0.71 ;
      RECT 7.37 0.55 7.53 1.05 ;
      RECT 7.37 1.57 7.53 2.07 ;
      RECT 7.37 1.91 12.295 2.07 ;
      RECT 7.37 2.25 7.53 3.2 ;
      RECT 7.37 2.6 7.53 3.2 ;
      RECT 7.96 3.07 8.26 3.38 ;
      RECT 7.965 0.865 8.255 1.075 ;
      RECT 7.98 3.07 8.24 3.23 ;
      RECT 8.9 0.4 9.2 0.71 ;
      RECT 8.9 3.07 9.2 3.38 ;
      RECT 8.92 0.55 9.18 0.71 ;
      RECT 8.92 3.07 9.18 3.23 ;
      RECT 8.97 0.55 9.13 1.39 ;
      RECT 8.97 1.23 9.725 1.39 ;
      RECT 9.495 0.4 9.795 0.71 ;
      RECT 9.515 0.55 9.775 0.71 ;
      RECT 9.54 2.835 9.75 3.125 ;
      RECT 9.565 1.23 9.725 1.73 ;
      RECT 9.565 1.57 11.955 1.73 ;
      RECT 9.565 2.25 9.725 3.28 ;
      RECT 9.565 2.68 9.725 3.28 ;
      RECT 10.82 0.4 11.12 0.71 ;
      RECT 10.82 3.07 11.12 3.38 ;
      RECT 10.84 0.55 11.1 0.71 ;
      RECT 10.84 3.07 11.1 3.23 ;
      RECT 10.89 0.55 11.05 1.73 ;
      RECT 11.35 1.91 11.61 2.07 ;
      RECT 11.795 1.18 11.955 1.73 ;
      RECT 12.065 3.07 12.365 3.38 ;
      RECT 12.07 1.885 12.36 2.095 ;
      RECT 12.085 0.55 12.345 0.71 ;
      RECT 12.085 3.07 12.345 3.23 ;
      RECT 12.135 0.55 12.295 2.07 ;
    LAYER Metal2 ;
      RECT 0.16 0.705 0.36 2.885 ;
      RECT 3.395 0.46 3.595 1.795 ;
      RECT 4.02 0.46 4.22 3.125 ;
      RECT 5.04 0.46 5.24 3.32 ;
      RECT 6.33 0.46 6.53 3.155 ;
      RECT 6.84 0.46 7.04 3.045 ;
      RECT 8.01 0.825 8.21 3.32 ;
      RECT 8.95 0.46 9.15 3.32 ;
      RECT 9.545 0.46 9.745 3.125 ;
      RECT 10.87 0.46 11.07 3.32 ;
      RECT 12.115 1.845 12.315 3.32 ;
  END
END dalyx_detffp_1

END LIBRARY
