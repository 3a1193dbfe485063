# written by python -m atchain.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO at_dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN at_dffr_1 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.5 1.78 9.985 1.94 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.415 1.385 7.705 1.595 ;
        RECT 8.435 1.385 8.725 1.595 ;
        RECT 7.415 1.41 9.935 1.57 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.625 1.78 6.415 1.94 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 0.55 0.55 1.15 ;
        RECT 0.16 1.04 0.55 1.15 ;
        RECT 0.16 1.04 0.5 1.2 ;
        RECT 0.16 1.04 0.32 2.31 ;
        RECT 0.29 2.15 0.5 3.21 ;
        RECT 0.29 2.27 0.55 3.21 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.8 0.22 1.06 1.15 ;
      RECT 2.84 0.22 3.1 0.82 ;
      RECT 3.86 0.22 4.12 0.82 ;
      RECT 4.88 0.22 5.14 0.82 ;
      RECT 5.9 0.22 6.16 0.82 ;
      RECT 8.96 0.22 9.22 0.82 ;
      RECT 9.98 0.22 10.24 0.82 ;
      RECT 1.31 0.47 1.57 0.82 ;
      RECT 1.36 0.47 1.52 1.2 ;
      RECT 1.82 0.47 2.08 0.82 ;
      RECT 1.845 0.47 2.055 0.835 ;
      RECT 3.35 0.47 3.61 0.82 ;
      RECT 3.375 0.47 3.585 0.835 ;
      RECT 4.37 0.47 4.63 0.82 ;
      RECT 4.395 0.47 4.605 0.835 ;
      RECT 6.92 0.47 7.18 0.82 ;
      RECT 6.97 0.47 7.13 1.2 ;
      RECT 7.43 0.47 7.69 0.82 ;
      RECT 7.455 0.47 7.665 0.835 ;
      RECT 7.94 0.47 8.2 0.82 ;
      RECT 7.965 0.47 8.175 0.835 ;
      RECT 9.47 0.47 9.73 0.82 ;
      RECT 9.52 0.47 9.68 1.2 ;
      RECT 10.49 0.47 10.75 0.82 ;
      RECT 10.515 0.47 10.725 0.835 ;
      RECT 2.315 1.015 2.605 1.225 ;
      RECT 6.395 1.015 6.685 1.225 ;
      RECT 1.36 1.04 8.965 1.2 ;
      RECT 9.215 1.04 10.495 1.2 ;
      RECT 1.805 1.385 2.095 1.595 ;
      RECT 4.355 1.385 4.645 1.595 ;
      RECT 0.545 1.41 3.355 1.57 ;
      RECT 3.605 1.41 4.645 1.57 ;
      RECT 3.335 1.755 3.625 1.965 ;
      RECT 3.845 1.755 4.135 1.965 ;
      RECT 7.925 1.755 8.215 1.965 ;
      RECT 1.055 1.78 4.135 1.94 ;
      RECT 6.665 1.78 8.215 1.94 ;
      RECT 1.565 2.15 10.7 2.31 ;
      RECT 10.54 2.15 10.7 3.245 ;
      RECT 2.075 2.52 9.68 2.68 ;
      RECT 9.52 2.52 9.68 3.28 ;
      RECT 10.515 2.88 10.725 3.245 ;
      RECT 10.49 2.895 10.75 3.245 ;
      RECT 9.47 2.93 9.73 3.28 ;
      RECT 9.98 2.93 10.24 3.56 ;
      RECT 1.845 2.945 2.055 3.31 ;
      RECT 2.355 2.945 2.565 3.31 ;
      RECT 3.885 2.945 4.095 3.31 ;
      RECT 4.395 2.945 4.605 3.31 ;
      RECT 6.435 2.945 6.645 3.31 ;
      RECT 7.965 2.945 8.175 3.31 ;
      RECT 8.475 2.945 8.685 3.31 ;
      RECT 0.8 2.96 1.06 3.56 ;
      RECT 1.82 2.96 2.08 3.31 ;
      RECT 2.33 2.96 2.59 3.31 ;
      RECT 2.84 2.96 3.1 3.56 ;
      RECT 3.86 2.96 4.12 3.31 ;
      RECT 4.37 2.96 4.63 3.31 ;
      RECT 4.88 2.96 5.14 3.56 ;
      RECT 5.9 2.96 6.16 3.56 ;
      RECT 6.41 2.96 6.67 3.31 ;
      RECT 6.92 2.96 7.18 3.56 ;
      RECT 7.94 2.96 8.2 3.31 ;
      RECT 8.45 2.96 8.71 3.31 ;
    LAYER Metal2 ;
      RECT 1.85 0.545 2.05 3.235 ;
      RECT 3.38 0.545 3.58 2.005 ;
      RECT 4.4 0.545 4.6 3.235 ;
      RECT 7.46 0.545 7.66 1.635 ;
      RECT 7.97 0.545 8.17 3.235 ;
      RECT 10.52 0.545 10.72 3.17 ;
      RECT 2.36 0.975 2.56 3.235 ;
      RECT 6.44 0.975 6.64 3.235 ;
      RECT 8.48 1.345 8.68 3.235 ;
      RECT 3.89 1.715 4.09 3.235 ;
  END
END at_dffr_1

END LIBRARY
