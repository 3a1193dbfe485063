# written by python -m atchain.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO at_dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN at_dffr_1 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.02 1.41 9.37 1.57 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.725 1.41 7.67 1.57 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.705 1.78 5.375 1.94 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.32 0.55 0.58 1.04 ;
        RECT 0.235 1.04 0.58 1.15 ;
        RECT 0.235 1.15 0.53 1.2 ;
        RECT 0.235 1.2 0.395 2.15 ;
        RECT 0.235 2.15 0.32 2.31 ;
        RECT 0.32 2.15 0.53 3.21 ;
        RECT 0.53 2.27 0.58 3.21 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 0.22 1.09 1.15 ;
      RECT 2.87 0.22 3.13 0.82 ;
      RECT 3.89 0.22 4.15 0.82 ;
      RECT 4.91 0.22 5.17 0.82 ;
      RECT 7.97 0.22 8.23 0.82 ;
      RECT 8.99 0.22 9.25 0.82 ;
      RECT 1.34 0.47 1.6 0.82 ;
      RECT 1.85 0.47 2.11 0.82 ;
      RECT 3.38 0.47 3.64 0.82 ;
      RECT 4.4 0.47 4.66 0.82 ;
      RECT 5.93 0.47 6.19 0.82 ;
      RECT 6.44 0.47 6.7 0.82 ;
      RECT 6.95 0.47 7.21 0.82 ;
      RECT 8.48 0.47 8.74 0.82 ;
      RECT 9.5 0.47 9.76 0.82 ;
      RECT 1.39 0.82 1.55 1.04 ;
      RECT 1.875 0.82 2.085 0.835 ;
      RECT 3.405 0.82 3.615 0.835 ;
      RECT 4.425 0.82 4.635 0.835 ;
      RECT 5.98 0.82 6.14 1.04 ;
      RECT 6.465 0.82 6.675 0.835 ;
      RECT 6.975 0.82 7.185 0.835 ;
      RECT 8.505 0.82 8.715 0.835 ;
      RECT 9.55 0.82 9.71 2.895 ;
      RECT 2.345 1.015 2.635 1.04 ;
      RECT 5.405 1.015 5.695 1.04 ;
      RECT 1.39 1.04 7.975 1.2 ;
      RECT 2.345 1.2 2.635 1.225 ;
      RECT 5.405 1.2 5.695 1.225 ;
      RECT 9.21 1.36 9.37 1.41 ;
      RECT 1.835 1.385 2.125 1.595 ;
      RECT 4.385 1.385 4.675 1.595 ;
      RECT 6.425 1.385 6.715 1.41 ;
      RECT 7.445 1.385 7.735 1.41 ;
      RECT 0.575 1.41 1.835 1.57 ;
      RECT 2.125 1.41 3.385 1.57 ;
      RECT 3.635 1.41 4.385 1.57 ;
      RECT 7.67 1.41 7.735 1.57 ;
      RECT 6.425 1.57 6.715 1.595 ;
      RECT 7.445 1.57 7.735 1.595 ;
      RECT 9.21 1.57 9.37 1.62 ;
      RECT 3.365 1.755 3.655 1.78 ;
      RECT 3.875 1.755 4.165 1.965 ;
      RECT 6.935 1.755 7.225 1.965 ;
      RECT 1.085 1.78 3.875 1.94 ;
      RECT 4.655 1.78 4.705 1.94 ;
      RECT 5.375 1.78 5.425 1.94 ;
      RECT 5.675 1.78 6.935 1.94 ;
      RECT 3.365 1.94 3.655 1.965 ;
      RECT 2.105 2.15 9.55 2.31 ;
      RECT 8.465 2.495 8.755 2.705 ;
      RECT 1.595 2.52 8.465 2.68 ;
      RECT 8.53 2.705 8.69 2.895 ;
      RECT 8.48 2.895 8.74 3.245 ;
      RECT 8.99 2.895 9.25 3.56 ;
      RECT 9.5 2.895 9.76 3.245 ;
      RECT 1.875 2.945 2.085 2.96 ;
      RECT 2.385 2.945 2.595 2.96 ;
      RECT 3.915 2.945 4.125 2.96 ;
      RECT 4.425 2.945 4.635 2.96 ;
      RECT 5.445 2.945 5.655 2.96 ;
      RECT 6.975 2.945 7.185 2.96 ;
      RECT 7.485 2.945 7.695 2.96 ;
      RECT 0.83 2.96 1.09 3.56 ;
      RECT 1.85 2.96 2.11 3.31 ;
      RECT 2.36 2.96 2.62 3.31 ;
      RECT 2.87 2.96 3.13 3.56 ;
      RECT 3.89 2.96 4.15 3.31 ;
      RECT 4.4 2.96 4.66 3.31 ;
      RECT 4.91 2.96 5.17 3.56 ;
      RECT 5.42 2.96 5.68 3.31 ;
      RECT 5.93 2.96 6.19 3.56 ;
      RECT 6.95 2.96 7.21 3.31 ;
      RECT 7.46 2.96 7.72 3.31 ;
    LAYER Metal2 ;
      RECT 1.88 0.545 2.08 3.235 ;
      RECT 3.41 0.545 3.61 2.005 ;
      RECT 4.43 0.545 4.63 3.235 ;
      RECT 6.47 0.545 6.67 1.635 ;
      RECT 6.98 0.545 7.18 3.235 ;
      RECT 8.255 0.59 8.755 0.79 ;
      RECT 8.255 0.79 8.455 2.5 ;
      RECT 2.39 0.975 2.59 3.235 ;
      RECT 5.45 0.975 5.65 3.235 ;
      RECT 7.49 1.345 7.69 3.235 ;
      RECT 3.92 1.715 4.12 3.235 ;
      RECT 8.255 2.5 8.755 2.7 ;
  END
END at_dffr_1

END LIBRARY
