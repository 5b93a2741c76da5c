VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dalyx_detffp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dalyx_detffp_1 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.55 0.455 1.15 ;
        RECT 0.295 0.55 0.455 3.09 ;
        RECT 0.295 2.27 0.455 3.21 ;
        RECT 0.295 2.93 0.965 3.09 ;
        RECT 0.335 2.835 0.625 3.045 ;
        RECT 0.4 2.835 0.56 3.045 ;
        RECT 0.805 2.59 0.965 3.09 ;
        RECT 0.805 2.59 1.895 2.75 ;
        RECT 1.285 1.52 1.445 2.75 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.54 2.71 4.75 3.135 ;
        RECT 4.565 2.88 4.725 3.14 ;
        RECT 9.365 2.845 9.575 3.135 ;
        RECT 9.39 2.2 9.55 3.07 ;
        RECT 16.59 2.845 16.8 3.135 ;
        RECT 16.615 1.86 16.775 3.07 ;
        RECT 16.655 1.995 16.945 2.205 ;
        RECT 16.72 1.995 16.88 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.695 1.57 2.855 2.12 ;
        RECT 2.695 1.57 3.11 1.73 ;
        RECT 2.735 1.91 3.025 2.205 ;
        RECT 2.8 1.91 2.96 2.205 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.76 4 ;
        RECT 1.235 3.07 1.495 3.23 ;
        RECT 1.285 3.07 1.445 4 ;
        RECT 2.695 2.68 2.855 4 ;
        RECT 7.09 3.07 7.35 3.23 ;
        RECT 7.14 3.07 7.3 4 ;
        RECT 8.245 2.68 8.405 4 ;
        RECT 10.775 3.07 11.035 3.23 ;
        RECT 10.825 3.07 10.985 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 1.285 -0.22 1.445 1.15 ;
        RECT 2.645 0.55 2.905 0.71 ;
        RECT 2.695 -0.22 2.855 0.71 ;
        RECT 7.09 0.55 7.35 0.71 ;
        RECT 7.14 -0.22 7.3 0.71 ;
        RECT 8.195 0.55 8.455 0.71 ;
        RECT 8.245 -0.22 8.405 0.71 ;
        RECT 10.775 0.55 11.035 0.71 ;
        RECT 10.825 -0.22 10.985 0.71 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.78 1.205 0.99 1.495 ;
      RECT 0.805 1.27 0.965 1.78 ;
      RECT 2.135 3.07 2.395 3.23 ;
      RECT 2.16 1.205 2.37 1.495 ;
      RECT 2.185 1.27 2.345 3.23 ;
      RECT 3.24 0.55 3.5 0.71 ;
      RECT 3.24 3.07 3.5 3.23 ;
      RECT 3.265 2.435 3.475 2.725 ;
      RECT 3.29 0.55 3.45 2.66 ;
      RECT 3.29 2.5 3.45 3.23 ;
      RECT 3.75 0.55 4.01 0.71 ;
      RECT 3.75 3.07 4.01 3.23 ;
      RECT 3.775 1.615 3.985 1.905 ;
      RECT 3.8 0.55 3.96 1.84 ;
      RECT 3.8 2.25 3.96 3.23 ;
      RECT 3.8 2.25 6.54 2.41 ;
      RECT 4.26 0.55 4.52 0.71 ;
      RECT 4.31 0.55 4.47 2.41 ;
      RECT 4.77 0.55 5.03 0.71 ;
      RECT 4.795 1.205 5.005 1.495 ;
      RECT 4.82 0.55 4.98 1.43 ;
      RECT 5.28 0.55 5.54 0.71 ;
      RECT 5.33 0.55 5.49 2.41 ;
      RECT 5.79 0.55 6.05 0.71 ;
      RECT 5.815 1.205 6.025 1.495 ;
      RECT 5.84 0.55 6 1.43 ;
      RECT 6.33 0.55 6.59 0.71 ;
      RECT 6.33 3.07 6.59 3.23 ;
      RECT 6.38 0.55 6.54 1.39 ;
      RECT 6.38 1.23 6.54 2.41 ;
      RECT 6.38 1.23 7.555 1.39 ;
      RECT 6.38 2.25 6.54 3.23 ;
      RECT 6.72 1.995 6.93 2.315 ;
      RECT 6.745 2.09 6.905 2.46 ;
      RECT 7.14 1.23 7.3 1.78 ;
      RECT 7.685 0.55 7.945 0.71 ;
      RECT 7.685 3.07 7.945 3.23 ;
      RECT 7.71 2.025 7.92 2.315 ;
      RECT 7.735 0.55 7.895 2.25 ;
      RECT 7.735 2.09 7.895 3.23 ;
      RECT 8.585 2.435 8.795 2.725 ;
      RECT 8.61 2.2 8.77 2.66 ;
      RECT 8.635 0.55 9.2 0.71 ;
      RECT 8.925 0.55 9.185 0.71 ;
      RECT 8.925 3.07 9.185 3.23 ;
      RECT 8.975 0.55 9.135 3.23 ;
      RECT 9.755 0.55 10.015 0.71 ;
      RECT 9.755 3.07 10.015 3.23 ;
      RECT 9.78 2.025 9.99 2.315 ;
      RECT 9.805 0.55 9.965 1.05 ;
      RECT 9.805 0.89 11.38 1.05 ;
      RECT 9.805 2.09 9.965 3.23 ;
      RECT 10.265 0.55 10.525 0.71 ;
      RECT 10.265 3.07 10.525 3.23 ;
      RECT 10.315 0.55 10.475 1.05 ;
      RECT 10.315 0.89 10.475 3.23 ;
      RECT 10.8 1.615 11.01 1.905 ;
      RECT 10.825 1.68 10.985 2.12 ;
      RECT 11.22 0.89 11.38 1.44 ;
      RECT 11.51 0.55 11.77 0.71 ;
      RECT 11.51 3.07 11.77 3.23 ;
      RECT 11.535 1.615 11.745 1.905 ;
      RECT 11.56 0.55 11.72 1.84 ;
      RECT 11.56 1.68 11.72 3.23 ;
      RECT 12.045 1.205 12.255 1.495 ;
      RECT 12.07 1.27 12.23 3.27 ;
      RECT 12.07 2.33 12.23 3.27 ;
      RECT 12.555 1.615 12.765 1.905 ;
      RECT 12.58 1.68 12.74 3.27 ;
      RECT 12.58 2.33 12.74 3.27 ;
      RECT 13.065 1.205 13.275 1.495 ;
      RECT 13.09 1.27 13.25 3.27 ;
      RECT 13.09 2.33 13.25 3.27 ;
      RECT 13.575 1.615 13.785 1.905 ;
      RECT 13.6 1.68 13.76 3.27 ;
      RECT 13.6 2.33 13.76 3.27 ;
      RECT 14.085 1.205 14.295 1.495 ;
      RECT 14.11 1.27 14.27 3.27 ;
      RECT 14.11 2.33 14.27 3.27 ;
      RECT 14.595 1.615 14.805 1.905 ;
      RECT 14.62 1.68 14.78 3.27 ;
      RECT 14.62 2.33 14.78 3.27 ;
      RECT 15.105 1.205 15.315 1.495 ;
      RECT 15.13 1.27 15.29 3.27 ;
      RECT 15.13 2.33 15.29 3.27 ;
      RECT 15.615 1.615 15.825 1.905 ;
      RECT 15.64 1.68 15.8 3.27 ;
      RECT 15.64 2.33 15.8 3.27 ;
      RECT 17.1 1.205 17.31 1.495 ;
      RECT 17.125 1.27 17.285 3.27 ;
      RECT 17.125 2.33 17.285 3.27 ;
    LAYER Metal2 ;
      RECT 0.74 1.25 17.35 1.45 ;
      RECT 3.225 2.48 9.2 2.68 ;
      RECT 3.735 1.66 15.865 1.86 ;
      RECT 3.735 2.89 17.35 3.09 ;
      RECT 6.315 2.07 10.03 2.27 ;
  END
END dalyx_detffp_1

END LIBRARY
