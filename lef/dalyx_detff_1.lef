VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_detff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_detff_1 0 0 ;
  SIZE 12.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.815 0.55 11.975 0.71 ;
        RECT 11.815 0.55 11.975 1.15 ;
        RECT 11.815 0.55 11.975 3.21 ;
        RECT 11.815 2.27 11.975 3.21 ;
        RECT 11.855 1.575 12.145 1.785 ;
        RECT 11.92 1.575 12.08 1.785 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.97 1.23 3.23 1.39 ;
        RECT 3.02 1.23 9.955 1.39 ;
        RECT 5.69 1.23 5.95 1.39 ;
        RECT 7.015 1.23 7.175 1.78 ;
        RECT 7.055 1.575 7.345 1.785 ;
        RECT 7.12 1.575 7.28 1.785 ;
        RECT 9.235 1.23 9.495 1.39 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.575 2.065 1.785 ;
        RECT 1.84 1.575 2 1.785 ;
        RECT 1.935 1.23 2.095 1.78 ;
        RECT 1.935 1.23 2.35 1.39 ;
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
        RECT 1.935 2.68 2.095 4 ;
        RECT 4.35 3.07 4.61 3.23 ;
        RECT 4.4 3.07 4.56 4 ;
        RECT 6.965 3.07 7.225 3.23 ;
        RECT 7.015 3.07 7.175 4 ;
        RECT 7.99 3.07 8.25 3.23 ;
        RECT 8.04 3.07 8.2 4 ;
        RECT 10.85 3.07 11.11 3.23 ;
        RECT 10.9 3.07 11.06 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0.725 0.55 0.985 0.71 ;
        RECT 0.775 -0.22 0.935 0.71 ;
        RECT 1.885 0.55 2.145 0.71 ;
        RECT 1.935 -0.22 2.095 0.71 ;
        RECT 4.35 0.55 4.61 0.71 ;
        RECT 4.4 -0.22 4.56 0.71 ;
        RECT 6.965 0.55 7.225 0.71 ;
        RECT 7.015 -0.22 7.175 0.71 ;
        RECT 7.99 0.55 8.25 0.71 ;
        RECT 8.04 -0.22 8.2 0.71 ;
        RECT 10.85 0.55 11.11 0.71 ;
        RECT 10.9 -0.22 11.06 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.13 0.55 0.39 0.71 ;
      RECT 0.13 3.07 0.39 3.23 ;
      RECT 0.18 0.55 0.34 1.05 ;
      RECT 0.18 0.89 0.34 3.23 ;
      RECT 0.18 0.89 11.06 1.05 ;
      RECT 0.52 2.59 0.935 2.75 ;
      RECT 0.775 2.2 0.935 2.75 ;
      RECT 0.775 2.25 0.935 2.75 ;
      RECT 0.775 2.25 3.18 2.41 ;
      RECT 1.17 0.89 1.33 1.44 ;
      RECT 1.355 0.4 1.655 0.71 ;
      RECT 1.355 3.07 1.655 3.38 ;
      RECT 1.375 0.55 1.635 0.71 ;
      RECT 1.375 3.07 1.635 3.23 ;
      RECT 1.425 2.25 1.585 3.23 ;
      RECT 2.44 0.4 2.74 0.71 ;
      RECT 2.44 3.07 2.74 3.38 ;
      RECT 2.445 1.545 2.735 1.755 ;
      RECT 2.46 0.55 2.72 0.71 ;
      RECT 2.46 3.07 2.72 3.23 ;
      RECT 2.51 1.57 6.38 1.73 ;
      RECT 2.95 0.4 3.25 0.71 ;
      RECT 2.955 2.225 3.245 2.435 ;
      RECT 2.97 0.55 3.23 0.71 ;
      RECT 2.97 3.07 3.23 3.23 ;
      RECT 3.02 2.93 3.18 3.23 ;
      RECT 3.02 2.93 3.69 3.09 ;
      RECT 3.46 0.4 3.76 0.71 ;
      RECT 3.46 3.07 3.76 3.38 ;
      RECT 3.48 0.55 3.74 0.71 ;
      RECT 3.48 3.07 3.74 3.23 ;
      RECT 3.53 2.25 3.69 3.09 ;
      RECT 3.53 2.25 4.815 2.41 ;
      RECT 3.53 2.93 3.69 3.23 ;
      RECT 3.87 2.59 4.13 2.75 ;
      RECT 3.92 2.59 5.9 2.75 ;
      RECT 4.35 2.25 4.61 2.41 ;
      RECT 4.905 0.4 5.205 0.71 ;
      RECT 4.91 2.565 5.2 2.775 ;
      RECT 4.925 0.55 5.185 0.71 ;
      RECT 4.925 3.07 5.185 3.23 ;
      RECT 4.975 2.59 5.135 3.23 ;
      RECT 5.435 0.55 5.695 0.71 ;
      RECT 5.435 3.07 5.695 3.23 ;
      RECT 5.485 0.55 5.645 1.05 ;
      RECT 5.485 2.59 5.645 3.23 ;
      RECT 5.74 2.25 5.9 2.75 ;
      RECT 5.74 2.25 8.455 2.41 ;
      RECT 5.875 2.93 6.44 3.09 ;
      RECT 6.15 0.4 6.45 0.71 ;
      RECT 6.155 2.905 6.445 3.115 ;
      RECT 6.17 0.55 6.43 0.71 ;
      RECT 6.17 1.57 6.43 1.73 ;
      RECT 6.17 3.07 6.43 3.23 ;
      RECT 6.22 1.57 6.38 2.07 ;
      RECT 6.22 1.91 6.635 2.07 ;
      RECT 6.22 2.93 6.38 3.23 ;
      RECT 7.46 0.4 7.76 0.71 ;
      RECT 7.46 3.07 7.76 3.38 ;
      RECT 7.48 0.55 7.74 0.71 ;
      RECT 7.48 3.07 7.74 3.23 ;
      RECT 7.53 2.59 7.69 3.09 ;
      RECT 7.53 2.59 10.21 2.75 ;
      RECT 7.53 2.93 7.69 3.09 ;
      RECT 7.53 2.93 7.69 3.23 ;
      RECT 8.04 1.86 8.2 2.41 ;
      RECT 8.705 0.4 9.005 0.71 ;
      RECT 8.705 3.07 9.005 3.38 ;
      RECT 8.725 0.55 8.985 0.71 ;
      RECT 8.725 3.07 8.985 3.23 ;
      RECT 8.775 0.55 9.445 0.71 ;
      RECT 8.775 2.2 8.935 2.75 ;
      RECT 9.215 3.07 9.515 3.38 ;
      RECT 9.22 1.885 9.51 2.095 ;
      RECT 9.235 0.55 9.495 0.71 ;
      RECT 9.235 3.07 9.495 3.23 ;
      RECT 9.285 1.91 10.55 2.07 ;
      RECT 9.725 0.4 10.025 0.71 ;
      RECT 9.73 1.885 10.02 2.095 ;
      RECT 9.745 0.55 10.005 0.71 ;
      RECT 9.745 3.07 10.005 3.23 ;
      RECT 9.795 2.93 9.955 3.23 ;
      RECT 9.795 2.93 10.55 3.09 ;
      RECT 10 2.59 10.26 2.75 ;
      RECT 10.32 0.4 10.62 0.71 ;
      RECT 10.32 3.07 10.62 3.38 ;
      RECT 10.34 0.55 10.6 0.71 ;
      RECT 10.34 3.07 10.6 3.23 ;
      RECT 10.39 1.91 10.55 2.41 ;
      RECT 10.39 2.25 11.54 2.41 ;
      RECT 10.39 2.93 10.55 3.23 ;
      RECT 10.9 0.89 11.06 1.78 ;
      RECT 11.315 2.225 11.605 2.435 ;
      RECT 11.355 1.505 11.565 1.935 ;
    LAYER Metal2 ;
      RECT 1.405 0.46 1.605 3.32 ;
      RECT 2.49 0.46 2.69 1.795 ;
      RECT 2.49 0.46 2.69 3.32 ;
      RECT 3 0.46 3.2 2.475 ;
      RECT 3.51 0.46 3.71 3.32 ;
      RECT 4.955 0.46 5.155 2.815 ;
      RECT 6.2 0.46 6.4 3.155 ;
      RECT 7.51 0.46 7.71 3.32 ;
      RECT 8.755 0.46 8.955 3.32 ;
      RECT 9.265 1.845 9.465 3.32 ;
      RECT 9.775 0.46 9.975 2.135 ;
      RECT 10.37 0.46 10.57 3.32 ;
      RECT 11.36 1.505 11.56 2.475 ;
  END
END dalyx_detff_1

END LIBRARY
