VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_detffp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_detffp_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 2.27 0.455 3.21 ;
        RECT 0.295 2.93 0.965 3.09 ;
        RECT 0.335 2.835 0.625 3.09 ;
        RECT 0.4 2.835 0.56 3.09 ;
        RECT 0.805 2.59 0.965 3.09 ;
        RECT 0.805 2.59 1.805 2.75 ;
        RECT 1.195 0.55 1.355 1.15 ;
        RECT 1.195 0.55 1.355 2.75 ;
        RECT 1.595 2.59 1.855 2.75 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.985 2.71 5.195 3.135 ;
        RECT 5.01 2.88 5.17 3.14 ;
        RECT 6.005 2.71 6.215 3.135 ;
        RECT 6.03 2.88 6.19 3.14 ;
        RECT 9.67 2.845 9.88 3.135 ;
        RECT 9.695 2.2 9.855 3.07 ;
        RECT 16.11 2.845 16.32 3.135 ;
        RECT 16.135 1.86 16.295 3.07 ;
        RECT 16.175 1.995 16.465 2.205 ;
        RECT 16.24 1.995 16.4 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.605 0.89 2.765 1.44 ;
        RECT 2.605 0.89 3.335 1.05 ;
        RECT 3.215 0.735 3.505 1.05 ;
        RECT 3.28 0.735 3.44 1.05 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 1.145 3.07 1.405 3.23 ;
        RECT 1.195 3.07 1.355 4 ;
        RECT 2.605 2.68 2.765 4 ;
        RECT 7.395 3.07 7.655 3.23 ;
        RECT 7.445 3.07 7.605 4 ;
        RECT 8.55 2.68 8.71 4 ;
        RECT 11.415 3.07 11.675 3.23 ;
        RECT 11.465 3.07 11.625 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.295 -0.22 0.455 1.15 ;
        RECT 2.555 0.55 2.815 0.71 ;
        RECT 2.605 -0.22 2.765 0.71 ;
        RECT 7.395 0.55 7.655 0.71 ;
        RECT 7.445 -0.22 7.605 0.71 ;
        RECT 8.5 0.55 8.76 0.71 ;
        RECT 8.55 -0.22 8.71 0.71 ;
        RECT 11.415 0.55 11.675 0.71 ;
        RECT 11.465 -0.22 11.625 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.78 1.475 0.99 1.905 ;
      RECT 0.805 1.52 0.965 1.84 ;
      RECT 2.045 3.07 2.305 3.23 ;
      RECT 2.07 1.615 2.28 1.905 ;
      RECT 2.095 1.68 2.255 3.23 ;
      RECT 3.685 0.55 3.945 0.71 ;
      RECT 3.685 3.07 3.945 3.23 ;
      RECT 3.71 2.435 3.92 2.725 ;
      RECT 3.735 0.55 3.895 2.66 ;
      RECT 3.735 2.5 3.895 3.23 ;
      RECT 4.195 0.55 4.455 0.71 ;
      RECT 4.195 3.07 4.455 3.23 ;
      RECT 4.22 1.205 4.43 1.495 ;
      RECT 4.245 0.55 4.405 1.43 ;
      RECT 4.245 2.25 4.405 3.23 ;
      RECT 4.245 2.25 6.985 2.41 ;
      RECT 4.705 0.55 4.965 0.71 ;
      RECT 4.755 0.55 4.915 2.41 ;
      RECT 5.215 0.55 5.475 0.71 ;
      RECT 5.24 1.615 5.45 1.905 ;
      RECT 5.265 0.55 5.425 1.84 ;
      RECT 5.725 0.55 5.985 0.71 ;
      RECT 5.775 0.55 5.935 2.41 ;
      RECT 6.235 0.55 6.495 0.71 ;
      RECT 6.26 1.615 6.47 1.905 ;
      RECT 6.285 0.55 6.445 1.84 ;
      RECT 6.775 0.55 7.035 0.71 ;
      RECT 6.775 3.07 7.035 3.23 ;
      RECT 6.825 0.55 6.985 2.41 ;
      RECT 6.825 1.57 6.985 2.41 ;
      RECT 6.825 1.57 7.86 1.73 ;
      RECT 6.825 2.25 6.985 3.23 ;
      RECT 7.165 1.995 7.375 2.315 ;
      RECT 7.19 2.09 7.35 2.46 ;
      RECT 7.7 1.18 7.86 1.73 ;
      RECT 7.99 0.55 8.25 0.71 ;
      RECT 7.99 3.07 8.25 3.23 ;
      RECT 8.015 2.025 8.225 2.315 ;
      RECT 8.04 0.55 8.2 2.25 ;
      RECT 8.04 2.09 8.2 3.23 ;
      RECT 8.89 2.435 9.1 2.725 ;
      RECT 8.915 2.2 9.075 2.66 ;
      RECT 8.94 0.55 9.505 0.71 ;
      RECT 9.23 0.55 9.49 0.71 ;
      RECT 9.23 3.07 9.49 3.23 ;
      RECT 9.28 0.55 9.44 3.23 ;
      RECT 10.06 0.55 10.32 0.71 ;
      RECT 10.06 3.07 10.32 3.23 ;
      RECT 10.085 2.025 10.295 2.315 ;
      RECT 10.11 0.55 10.78 0.71 ;
      RECT 10.11 2.09 10.27 3.23 ;
      RECT 10.57 0.55 10.83 0.71 ;
      RECT 10.57 3.07 10.83 3.23 ;
      RECT 10.62 0.55 10.78 2.41 ;
      RECT 10.62 0.55 10.78 3.23 ;
      RECT 10.62 2.25 11.88 2.41 ;
      RECT 10.96 1.205 11.17 1.495 ;
      RECT 10.985 1.27 11.145 1.78 ;
      RECT 11.465 1.86 11.625 2.41 ;
      RECT 12.01 0.55 12.27 0.71 ;
      RECT 12.01 3.07 12.27 3.23 ;
      RECT 12.035 1.205 12.245 1.495 ;
      RECT 12.06 0.55 12.22 1.43 ;
      RECT 12.06 1.27 12.22 3.23 ;
      RECT 12.545 1.615 12.755 1.905 ;
      RECT 12.57 1.68 12.73 3.27 ;
      RECT 12.57 2.33 12.73 3.27 ;
      RECT 13.055 1.205 13.265 1.495 ;
      RECT 13.08 1.27 13.24 3.27 ;
      RECT 13.08 2.33 13.24 3.27 ;
      RECT 13.565 1.615 13.775 1.905 ;
      RECT 13.59 1.68 13.75 3.27 ;
      RECT 13.59 2.33 13.75 3.27 ;
      RECT 14.075 1.205 14.285 1.495 ;
      RECT 14.1 1.27 14.26 3.27 ;
      RECT 14.1 2.33 14.26 3.27 ;
      RECT 14.585 1.615 14.795 1.905 ;
      RECT 14.61 1.68 14.77 3.27 ;
      RECT 14.61 2.33 14.77 3.27 ;
      RECT 15.095 1.205 15.305 1.495 ;
      RECT 15.12 1.27 15.28 3.27 ;
      RECT 15.12 2.33 15.28 3.27 ;
      RECT 15.605 1.615 15.815 1.905 ;
      RECT 15.63 1.68 15.79 3.27 ;
      RECT 15.63 2.33 15.79 3.27 ;
      RECT 16.62 1.205 16.83 1.495 ;
      RECT 16.645 1.27 16.805 3.27 ;
      RECT 16.645 2.33 16.805 3.27 ;
    LAYER Metal2 ;
      RECT 0.74 1.66 15.855 1.86 ;
      RECT 3.67 2.48 9.505 2.68 ;
      RECT 3.67 2.89 16.36 3.09 ;
      RECT 4.18 1.25 16.87 1.45 ;
      RECT 6.76 2.07 10.335 2.27 ;
  END
END dalyx_detffp_1

END LIBRARY
