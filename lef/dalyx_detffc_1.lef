VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_detffc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_detffc_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.045 0.55 11.305 0.71 ;
        RECT 11.095 0.55 11.255 1.39 ;
        RECT 11.095 1.23 11.595 1.39 ;
        RECT 11.435 0.89 11.595 1.39 ;
        RECT 11.435 0.89 11.975 1.05 ;
        RECT 11.815 0.89 11.975 3.15 ;
        RECT 11.815 2.55 11.975 3.15 ;
        RECT 11.855 1.995 12.145 2.205 ;
        RECT 11.92 1.995 12.08 2.205 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 2.845 1.95 3.135 ;
        RECT 1.765 2.2 1.925 3.07 ;
        RECT 3.495 2.71 3.705 3.135 ;
        RECT 3.52 2.88 3.68 3.14 ;
        RECT 7.195 2.71 7.405 3.135 ;
        RECT 7.22 2.88 7.38 3.14 ;
        RECT 13.23 2.845 13.44 3.135 ;
        RECT 13.255 1.86 13.415 3.07 ;
        RECT 13.295 1.91 13.585 2.205 ;
        RECT 13.36 1.91 13.52 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.91 1.415 2.07 ;
        RECT 1.255 1.91 1.415 2.46 ;
        RECT 1.295 1.91 1.585 2.205 ;
        RECT 1.36 1.91 1.52 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
        RECT 1.255 2.68 1.415 4 ;
        RECT 2.64 2.68 2.8 4 ;
        RECT 5.765 3.07 6.025 3.23 ;
        RECT 5.815 3.07 5.975 4 ;
        RECT 8.555 3.07 8.815 3.23 ;
        RECT 8.605 3.07 8.765 4 ;
        RECT 10.36 2.55 10.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 1.205 0.55 1.465 0.71 ;
        RECT 1.255 -0.22 1.415 0.71 ;
        RECT 2.59 0.55 2.85 0.71 ;
        RECT 2.64 -0.22 2.8 0.71 ;
        RECT 5.765 0.55 6.025 0.71 ;
        RECT 5.815 -0.22 5.975 0.71 ;
        RECT 8.555 0.55 8.815 0.71 ;
        RECT 8.605 -0.22 8.765 0.71 ;
        RECT 9.66 0.55 9.92 0.71 ;
        RECT 9.71 -0.22 9.87 0.71 ;
        RECT 13.715 0.55 13.975 0.71 ;
        RECT 13.765 -0.22 13.925 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 0.4 0.41 0.71 ;
      RECT 0.13 0.55 0.39 0.71 ;
      RECT 0.155 1.205 0.365 1.495 ;
      RECT 0.155 2.835 0.365 3.125 ;
      RECT 0.18 0.55 0.34 1.43 ;
      RECT 0.18 2.68 0.34 3.28 ;
      RECT 2.08 0.55 2.34 0.71 ;
      RECT 2.105 2.025 2.315 2.315 ;
      RECT 2.13 0.55 2.29 2.25 ;
      RECT 2.13 2.09 2.29 3.28 ;
      RECT 2.13 2.68 2.29 3.28 ;
      RECT 2.615 1.065 2.825 1.495 ;
      RECT 2.64 1.18 2.8 1.44 ;
      RECT 3.1 0.55 3.36 0.71 ;
      RECT 3.15 0.55 3.31 2.41 ;
      RECT 3.15 2.25 3.31 3.28 ;
      RECT 3.15 2.25 4.045 2.41 ;
      RECT 3.15 2.68 3.31 3.28 ;
      RECT 3.725 0.55 3.985 0.71 ;
      RECT 3.75 1.615 3.96 1.905 ;
      RECT 3.775 0.55 3.935 1.84 ;
      RECT 3.885 2.25 4.045 2.75 ;
      RECT 3.885 2.59 4.445 2.75 ;
      RECT 4.235 0.55 4.495 0.71 ;
      RECT 4.285 0.55 4.445 2.75 ;
      RECT 4.745 0.55 5.005 0.71 ;
      RECT 4.77 1.995 4.98 2.315 ;
      RECT 4.795 0.55 4.955 1.73 ;
      RECT 4.795 1.57 5.465 1.73 ;
      RECT 4.795 2.09 4.955 2.46 ;
      RECT 5.255 0.55 5.515 0.71 ;
      RECT 5.255 3.07 5.515 3.23 ;
      RECT 5.305 0.55 5.465 1.73 ;
      RECT 5.305 1.23 5.465 1.73 ;
      RECT 5.305 1.23 5.465 3.23 ;
      RECT 5.305 1.23 6.37 1.39 ;
      RECT 5.79 2.435 6 2.725 ;
      RECT 5.815 2.2 5.975 2.66 ;
      RECT 6.16 1.23 6.42 1.39 ;
      RECT 6.55 0.55 6.81 0.71 ;
      RECT 6.55 3.07 6.81 3.23 ;
      RECT 6.575 2.435 6.785 2.725 ;
      RECT 6.6 0.55 6.76 2.66 ;
      RECT 6.6 2.5 6.76 3.23 ;
      RECT 6.94 1.995 7.15 2.315 ;
      RECT 6.965 2.09 7.125 2.46 ;
      RECT 7.17 0.55 7.43 0.71 ;
      RECT 7.195 1.205 7.405 1.495 ;
      RECT 7.22 0.55 7.38 1.43 ;
      RECT 7.795 0.55 8.055 0.71 ;
      RECT 7.795 3.07 8.055 3.23 ;
      RECT 7.845 0.55 8.005 1.39 ;
      RECT 7.845 1.23 8.005 3.23 ;
      RECT 7.845 1.23 9.02 1.39 ;
      RECT 8.185 1.615 8.395 1.905 ;
      RECT 8.21 1.68 8.37 2.12 ;
      RECT 8.555 1.23 8.815 1.39 ;
      RECT 9.15 0.55 9.41 0.71 ;
      RECT 9.15 3.07 9.41 3.23 ;
      RECT 9.175 1.615 9.385 1.905 ;
      RECT 9.2 0.55 9.36 1.84 ;
      RECT 9.2 1.68 9.36 3.23 ;
      RECT 9.685 1.205 9.895 1.495 ;
      RECT 9.71 1.27 9.87 3.15 ;
      RECT 9.71 2.55 9.87 3.15 ;
      RECT 10.335 1.97 10.545 2.315 ;
      RECT 10.36 1.86 10.52 2.25 ;
      RECT 11.07 2.435 11.28 2.725 ;
      RECT 11.095 1.86 11.255 2.66 ;
      RECT 13.74 1.205 13.95 1.495 ;
      RECT 13.765 1.27 13.925 3.15 ;
      RECT 13.765 2.55 13.925 3.15 ;
    LAYER Metal2 ;
      RECT 0.115 1.25 7.445 1.45 ;
      RECT 0.16 0.46 0.36 3.125 ;
      RECT 1.19 2.89 13.48 3.09 ;
      RECT 2.065 2.07 10.585 2.27 ;
      RECT 3.71 1.66 9.425 1.86 ;
      RECT 5.75 2.48 11.66 2.68 ;
      RECT 9.645 1.25 13.99 1.45 ;
  END
END dalyx_detffc_1

END LIBRARY
