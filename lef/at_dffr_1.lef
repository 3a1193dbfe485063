# written by python -m atchain.lef from the drawn layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO at_dffr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN at_dffr_1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 2.15 4.92 2.31 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.805 2.15 10.84 2.31 ;
        RECT 10.68 2.15 10.84 2.68 ;
        RECT 8.42 2.495 8.71 2.705 ;
        RECT 8.42 2.52 10.84 2.68 ;
        RECT 9.505 2.52 9.665 3.37 ;
        RECT 9.455 3.02 9.715 3.37 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.14 1.78 7.42 1.94 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.55 0.535 1.15 ;
        RECT 0.145 1.04 0.535 1.15 ;
        RECT 0.145 1.04 0.485 1.2 ;
        RECT 0.145 1.04 0.305 2.31 ;
        RECT 0.275 2.15 0.485 3.21 ;
        RECT 0.275 2.27 0.535 3.21 ;
        RECT 0.275 2.52 1.1 2.68 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.785 0.22 1.045 1.15 ;
      RECT 2.825 0.22 3.085 0.76 ;
      RECT 4.355 0.22 4.615 0.82 ;
      RECT 5.375 0.22 5.635 0.82 ;
      RECT 6.395 0.22 6.655 0.82 ;
      RECT 6.905 0.22 7.165 0.82 ;
      RECT 9.965 0.22 10.225 0.76 ;
      RECT 10.475 0.22 10.735 0.76 ;
      RECT 1.805 0.41 2.065 0.76 ;
      RECT 1.83 0.41 2.04 0.775 ;
      RECT 8.435 0.41 8.695 0.76 ;
      RECT 8.46 0.41 8.67 0.775 ;
      RECT 8.945 0.41 9.205 0.76 ;
      RECT 8.97 0.41 9.18 0.775 ;
      RECT 10.985 0.41 11.245 0.76 ;
      RECT 11.035 0.41 11.195 1.595 ;
      RECT 1.295 0.47 1.555 0.82 ;
      RECT 1.32 0.47 1.53 0.835 ;
      RECT 4.865 0.47 5.125 0.82 ;
      RECT 4.89 0.47 5.1 0.835 ;
      RECT 5.885 0.47 6.145 0.82 ;
      RECT 5.91 0.47 6.12 0.835 ;
      RECT 3.335 0.55 3.595 1.2 ;
      RECT 7.925 0.55 8.185 1.15 ;
      RECT 7.95 0.55 8.185 1.165 ;
      RECT 7.975 0.55 8.185 1.2 ;
      RECT 7.975 0.55 8.135 1.57 ;
      RECT 2.06 1.04 6.91 1.2 ;
      RECT 7.975 1.04 9.97 1.2 ;
      RECT 4.85 1.385 5.14 1.595 ;
      RECT 5.36 1.385 5.65 1.595 ;
      RECT 10.97 1.385 11.26 1.595 ;
      RECT 1.04 1.41 5.65 1.57 ;
      RECT 7.975 1.41 8.44 1.57 ;
      RECT 9.2 1.41 11.26 1.57 ;
      RECT 1.79 1.755 2.08 1.965 ;
      RECT 8.93 1.755 9.22 1.965 ;
      RECT 0.53 1.78 4.87 1.94 ;
      RECT 7.67 1.78 9.22 1.94 ;
      RECT 9.4 1.78 10.99 1.94 ;
      RECT 9.4 1.78 9.56 2.31 ;
      RECT 5.87 2.125 6.16 2.335 ;
      RECT 5.12 2.15 6.16 2.31 ;
      RECT 6.65 2.15 9.56 2.31 ;
      RECT 1.28 2.495 1.57 2.705 ;
      RECT 7.91 2.495 8.2 2.705 ;
      RECT 1.28 2.52 8.2 2.68 ;
      RECT 2.315 2.52 2.575 3.23 ;
      RECT 7.465 2.52 7.625 3.31 ;
      RECT 3.36 2.945 3.57 3.31 ;
      RECT 5.4 2.945 5.61 3.31 ;
      RECT 5.91 2.945 6.12 3.31 ;
      RECT 11.01 2.945 11.22 3.31 ;
      RECT 2.825 2.96 3.085 3.56 ;
      RECT 3.335 2.96 3.595 3.31 ;
      RECT 4.355 2.96 4.615 3.56 ;
      RECT 5.375 2.96 5.635 3.31 ;
      RECT 5.885 2.96 6.145 3.31 ;
      RECT 6.395 2.96 6.655 3.56 ;
      RECT 6.905 2.96 7.165 3.56 ;
      RECT 7.415 2.96 7.675 3.31 ;
      RECT 10.475 2.96 10.735 3.56 ;
      RECT 10.985 2.96 11.245 3.31 ;
      RECT 1.83 3.005 2.04 3.37 ;
      RECT 8.97 3.005 9.18 3.37 ;
      RECT 0.785 3.02 1.045 3.56 ;
      RECT 1.805 3.02 2.065 3.37 ;
      RECT 7.925 3.02 8.185 3.56 ;
      RECT 8.945 3.02 9.205 3.37 ;
    LAYER Metal2 ;
      RECT 1.835 0.485 2.035 3.295 ;
      RECT 8.465 0.485 8.665 2.745 ;
      RECT 8.975 0.485 9.175 3.295 ;
      RECT 1.325 0.545 1.525 2.745 ;
      RECT 4.895 0.545 5.095 1.635 ;
      RECT 5.915 0.545 6.115 3.235 ;
      RECT 3.365 0.875 3.565 3.235 ;
      RECT 7.955 0.875 8.155 2.745 ;
      RECT 5.405 1.345 5.605 3.235 ;
      RECT 11.015 1.345 11.215 3.235 ;
  END
END at_dffr_1

END LIBRARY
