# written by python -m atchain.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO at_dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN at_dffr_1 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.645 2.16 8.515 2.32 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.98 0.535 7.24 0.885 ;
        RECT 7.03 0.535 7.19 1.24 ;
        RECT 7.03 1.08 9.02 1.24 ;
        RECT 8.86 1.08 9.02 2.69 ;
        RECT 8.56 2.53 9.02 2.69 ;
        RECT 8.56 2.53 8.72 3.31 ;
        RECT 8.51 2.96 8.77 3.31 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.79 5.965 1.95 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 0.55 0.61 1.15 ;
        RECT 0.22 1.08 0.61 1.15 ;
        RECT 0.22 1.08 0.56 1.24 ;
        RECT 0.22 1.08 0.38 2.32 ;
        RECT 0.22 2.16 0.56 2.32 ;
        RECT 0.22 2.27 0.61 2.32 ;
        RECT 0.35 2.27 0.61 3.21 ;
        RECT 0.35 2.53 1.175 2.69 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.86 0.22 1.12 0.76 ;
      RECT 4.43 0.22 4.69 0.76 ;
      RECT 5.45 0.22 5.71 1.15 ;
      RECT 8.51 0.22 8.77 0.76 ;
      RECT 1.37 0.41 1.63 0.76 ;
      RECT 1.42 0.41 1.58 1.24 ;
      RECT 2.9 0.41 3.16 0.76 ;
      RECT 2.925 0.41 3.135 0.775 ;
      RECT 7.49 0.41 7.75 0.76 ;
      RECT 7.515 0.41 7.725 0.775 ;
      RECT 2.39 0.535 2.65 0.885 ;
      RECT 2.415 0.535 2.625 0.9 ;
      RECT 4.94 0.55 5.2 1.15 ;
      RECT 4.965 0.55 5.175 1.165 ;
      RECT 6.47 0.55 6.73 1.15 ;
      RECT 6.495 0.55 6.705 1.165 ;
      RECT 1.42 1.08 3.925 1.24 ;
      RECT 4.925 1.395 5.215 1.605 ;
      RECT 3.155 1.42 7.495 1.58 ;
      RECT 2.885 1.765 3.175 1.975 ;
      RECT 7.475 1.765 7.765 1.975 ;
      RECT 7.985 1.765 8.275 1.975 ;
      RECT 0.605 1.79 3.175 1.95 ;
      RECT 6.215 1.79 8.275 1.95 ;
      RECT 1.42 2.16 2.395 2.32 ;
      RECT 1.42 2.16 1.58 3.37 ;
      RECT 2.375 2.505 2.665 2.715 ;
      RECT 5.945 2.505 6.235 2.715 ;
      RECT 6.01 2.505 6.17 3.245 ;
      RECT 6.965 2.505 7.255 2.715 ;
      RECT 2.375 2.53 6.235 2.69 ;
      RECT 3.41 2.53 3.67 3.23 ;
      RECT 6.965 2.53 8.005 2.69 ;
      RECT 6.47 2.63 6.73 3.56 ;
      RECT 4.965 2.88 5.175 3.245 ;
      RECT 3.92 2.895 4.18 3.245 ;
      RECT 3.945 2.895 4.155 3.295 ;
      RECT 4.43 2.895 4.69 3.56 ;
      RECT 4.94 2.895 5.2 3.245 ;
      RECT 5.45 2.895 5.71 3.56 ;
      RECT 5.96 2.895 6.22 3.245 ;
      RECT 2.925 3.005 3.135 3.37 ;
      RECT 8.025 3.005 8.235 3.37 ;
      RECT 0.86 3.02 1.12 3.56 ;
      RECT 1.37 3.02 1.63 3.37 ;
      RECT 1.88 3.02 2.14 3.56 ;
      RECT 2.9 3.02 3.16 3.37 ;
      RECT 6.98 3.02 7.24 3.56 ;
      RECT 8 3.02 8.26 3.37 ;
    LAYER Metal2 ;
      RECT 2.93 0.485 3.13 3.295 ;
      RECT 7.52 0.485 7.72 2.015 ;
      RECT 2.42 0.61 2.62 2.755 ;
      RECT 4.97 0.875 5.17 3.17 ;
      RECT 6.5 0.875 6.7 2.71 ;
      RECT 8.03 1.725 8.23 3.295 ;
      RECT 5.945 2.51 7.255 2.71 ;
      RECT 2.93 3.05 4.195 3.25 ;
  END
END at_dffr_1

END LIBRARY
