# cairn_tspcdff_1 abstract, written by cairn route
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cairn_tspcdff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cairn_tspcdff_1 0 0 ;
  SIZE 4.8 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CairnSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.53 1.83 1.83 ;
        RECT 2.49 1.53 2.79 1.83 ;
        RECT 1.12 1.18 2.24 1.34 ;
        RECT 1.6 1.18 1.76 1.76 ;
        RECT 2.08 1.18 2.72 1.34 ;
        RECT 2.56 1.18 2.72 1.76 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.53 0.87 1.83 ;
        RECT 2.01 1.53 2.31 1.83 ;
        RECT 3.93 1.53 4.23 1.83 ;
        RECT 1.53 5.73 1.83 6.03 ;
        RECT 1.6 2.02 2.72 2.18 ;
        RECT 0.64 1.6 1.28 1.76 ;
        RECT 1.12 1.6 1.28 2.18 ;
        RECT 1.12 2.02 1.76 2.18 ;
        RECT 1.6 2.02 1.76 2.6 ;
        RECT 1.6 2.44 1.76 3.02 ;
        RECT 1.535 2.835 1.825 3.045 ;
        RECT 2.08 1.6 2.24 2.18 ;
        RECT 2.56 2.02 3.2 2.18 ;
        RECT 3.04 2.02 3.68 2.18 ;
        RECT 3.52 2.02 4.16 2.18 ;
        RECT 4 1.6 4.16 2.18 ;
      LAYER Via1 ;
        RECT 1.585 2.845 1.775 3.035 ;
        RECT 1.585 5.785 1.775 5.975 ;
      LAYER Metal2 ;
        RECT 1.58 2.84 1.78 4.72 ;
        RECT 1.535 2.84 1.825 3.04 ;
        RECT 1.58 4.52 1.78 5.14 ;
        RECT 1.58 4.94 1.78 5.56 ;
        RECT 1.58 5.36 1.78 5.98 ;
        RECT 1.535 5.78 1.825 5.98 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 6.22 3.68 7.16 ;
        RECT 3.52 4.18 3.68 5.54 ;
        RECT 3.52 6.22 4.64 6.38 ;
        RECT 3.455 5.355 3.745 5.565 ;
        RECT 3.455 6.195 3.745 6.405 ;
      LAYER Via1 ;
        RECT 3.505 5.365 3.695 5.555 ;
        RECT 3.505 6.205 3.695 6.395 ;
      LAYER Metal2 ;
        RECT 3.5 5.36 3.7 5.98 ;
        RECT 3.455 5.36 3.745 5.56 ;
        RECT 3.5 5.78 3.7 6.4 ;
        RECT 3.455 6.2 3.745 6.4 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.12 2.415 1.28 3.78 ;
        RECT 1.6 3.78 1.76 5.145 ;
        RECT 4.46 3.78 4.64 5.54 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0 7.34 4.8 7.78 ;
        RECT 3.04 0 3.2 1.34 ;
        RECT 2.56 6.22 2.72 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.08 0.4 2.24 1 ;
        RECT 4.465 0.4 4.64 1.34 ;
        RECT 0.16 2.415 0.34 3.38 ;
        RECT 2.56 2.415 2.72 3.38 ;
        RECT 3.45 1.53 3.75 1.83 ;
        RECT 1.12 6.63 1.28 7.16 ;
        RECT 0.64 4.18 0.8 4.7 ;
        RECT 2.56 4.18 2.72 5.145 ;
        RECT 1.05 5.73 1.35 6.03 ;
        RECT 2.01 5.73 2.31 6.03 ;
        RECT 2.97 5.73 3.27 6.03 ;
        RECT 3.93 5.73 4.23 6.03 ;
        RECT 2.015 0.735 2.305 0.945 ;
        RECT 2.08 2.44 2.72 2.6 ;
        RECT 2.015 2.415 2.305 2.625 ;
        RECT 2.56 2.44 3.2 2.6 ;
        RECT 3.04 1.6 3.68 1.76 ;
        RECT 2.975 1.575 3.265 1.785 ;
        RECT 2.975 2.415 3.265 2.625 ;
        RECT 0.16 2.86 0.8 3.02 ;
        RECT 0.575 2.835 0.865 3.045 ;
        RECT 0.64 4.54 0.8 5.12 ;
        RECT 0.575 4.515 0.865 4.725 ;
        RECT 0.64 4.96 0.8 5.54 ;
        RECT 0.64 5.38 1.28 5.54 ;
        RECT 1.12 5.38 1.76 5.54 ;
        RECT 1.6 5.38 2.24 5.54 ;
        RECT 2.08 5.38 2.72 5.54 ;
        RECT 2.08 5.38 2.24 5.96 ;
        RECT 2.56 5.38 3.2 5.54 ;
        RECT 3.04 2.86 3.68 3.02 ;
        RECT 2.975 2.835 3.265 3.045 ;
        RECT 3.04 4.54 3.2 5.12 ;
        RECT 2.975 4.515 3.265 4.725 ;
        RECT 3.04 4.96 3.2 5.54 ;
        RECT 3.52 2.44 4.16 2.6 ;
        RECT 3.52 2.44 3.68 3.02 ;
        RECT 4 2.44 4.64 2.6 ;
        RECT 4.48 1.18 4.64 1.76 ;
        RECT 4.48 1.6 4.64 2.18 ;
        RECT 4.48 2.02 4.64 2.6 ;
        RECT 0.64 5.8 1.28 5.96 ;
        RECT 0.64 5.8 0.8 6.38 ;
        RECT 0.64 6.22 0.8 6.8 ;
        RECT 0.64 6.64 1.28 6.8 ;
        RECT 1.12 6.64 1.76 6.8 ;
        RECT 1.6 6.64 2.24 6.8 ;
        RECT 2.08 4.54 2.72 4.7 ;
        RECT 2.015 4.515 2.305 4.725 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.495 4.935 2.785 5.145 ;
        RECT 2.56 5.8 3.2 5.96 ;
        RECT 2.495 5.775 2.785 5.985 ;
        RECT 3.04 5.8 3.68 5.96 ;
        RECT 3.52 5.8 4.16 5.96 ;
    LAYER Via1 ;
        RECT 2.065 0.745 2.255 0.935 ;
        RECT 2.065 2.425 2.255 2.615 ;
        RECT 3.025 1.585 3.215 1.775 ;
        RECT 3.025 2.425 3.215 2.615 ;
        RECT 0.625 2.845 0.815 3.035 ;
        RECT 0.625 4.525 0.815 4.715 ;
        RECT 3.025 2.845 3.215 3.035 ;
        RECT 3.025 4.525 3.215 4.715 ;
        RECT 2.065 4.525 2.255 4.715 ;
        RECT 2.065 6.625 2.255 6.815 ;
        RECT 2.545 4.945 2.735 5.135 ;
        RECT 2.545 5.785 2.735 5.975 ;
    LAYER Metal2 ;
        RECT 2.06 0.74 2.26 1.36 ;
        RECT 2.015 0.74 2.305 0.94 ;
        RECT 2.06 1.16 2.26 1.78 ;
        RECT 2.06 1.58 2.26 2.2 ;
        RECT 2.06 2 2.26 2.62 ;
        RECT 2.015 2.42 2.305 2.62 ;
        RECT 3.02 1.58 3.22 2.2 ;
        RECT 2.975 1.58 3.265 1.78 ;
        RECT 3.02 2 3.22 2.62 ;
        RECT 2.975 2.42 3.265 2.62 ;
        RECT 0.62 2.84 0.82 4.72 ;
        RECT 2.06 4.52 2.26 5.14 ;
        RECT 2.015 4.52 2.305 4.72 ;
        RECT 2.06 4.94 2.26 5.56 ;
        RECT 2.06 5.36 2.26 5.98 ;
        RECT 2.06 5.78 2.26 6.4 ;
        RECT 2.06 6.2 2.26 6.82 ;
        RECT 2.54 4.94 2.74 5.56 ;
        RECT 2.54 5.36 2.74 5.98 ;
        RECT 1.87 0.19 2.45 0.905 ;
        RECT 4.255 0.19 4.56 1.55 ;
        RECT 0.24 2.205 0.55 3.59 ;
        RECT 2.35 2.455 2.93 3.59 ;
        RECT 3.24 1.32 3.96 2.04 ;
        RECT 0.91 6.42 1.49 7.37 ;
        RECT 0.43 3.97 1.01 4.91 ;
        RECT 2.35 3.97 2.93 5.355 ;
        RECT 0.84 5.845 1.25 6.24 ;
        RECT 0.84 5.52 1.25 5.845 ;
        RECT 2.76 5.945 3.17 6.24 ;
        RECT 3.985 5.845 4.44 5.915 ;
        RECT 4.03 5.915 4.44 5.945 ;
        RECT 4.03 5.52 4.44 5.845 ;
        RECT 1.37 1.615 2.95 1.745 ;
        RECT 2.55 0.905 2.95 1.57 ;
        RECT 1.805 0.525 2.515 0.905 ;
        RECT 1.325 0.53 2.995 0.905 ;
        RECT 2.55 0.905 2.995 1.15 ;
        RECT 2.55 0.95 2.95 1.615 ;
        RECT 2.11 2.555 2.515 2.835 ;
        RECT 1.325 2.455 2.995 2.555 ;
        RECT 2.11 2.555 2.995 2.83 ;
        RECT 2.83 1.39 3.89 1.745 ;
        RECT 3.03 1.745 3.91 2.41 ;
        RECT 2.765 1.365 3.475 1.745 ;
        RECT 2.285 1.615 3.955 1.745 ;
        RECT 3.03 1.745 3.955 1.99 ;
        RECT 2.55 1.37 3.955 1.615 ;
        RECT 3.03 1.79 3.91 2.455 ;
        RECT 2.765 2.455 3.475 2.835 ;
        RECT 2.285 2.455 3.955 2.83 ;
        RECT 3.03 2.21 3.955 2.455 ;
        RECT 0.24 3.325 1.295 4.235 ;
        RECT 0.24 4.235 1.295 4.93 ;
        RECT 0.24 2.63 1.25 3.325 ;
        RECT 0.365 2.625 1.075 3.255 ;
        RECT 0.43 4.33 1.01 5.33 ;
        RECT 0.365 4.305 1.075 4.935 ;
        RECT 0.43 4.75 1.01 5.75 ;
        RECT 0.43 5.425 1.295 5.495 ;
        RECT 0.43 5.495 1.25 5.75 ;
        RECT 0.43 5.17 1.295 5.425 ;
        RECT 2.35 5.17 3.17 5.75 ;
        RECT 2.33 2.63 3.91 4.93 ;
        RECT 2.765 2.625 3.475 3.255 ;
        RECT 2.285 2.63 3.955 3.25 ;
        RECT 2.83 4.33 3.41 5.075 ;
        RECT 2.765 4.305 3.475 4.935 ;
        RECT 2.285 4.31 3.955 4.93 ;
        RECT 2.83 5.075 3.17 5.75 ;
        RECT 3.31 2.23 4.37 2.81 ;
        RECT 3.31 2.23 3.89 3.23 ;
        RECT 3.79 2.23 4.56 2.81 ;
        RECT 4.27 0.97 4.56 1.97 ;
        RECT 4.27 1.39 4.56 2.39 ;
        RECT 4.27 1.81 4.56 2.81 ;
        RECT 2.065 5.425 3.17 5.495 ;
        RECT 2.11 5.845 3.215 5.915 ;
        RECT 2.11 5.915 3.17 5.945 ;
        RECT 2.11 5.945 3.17 6.19 ;
        RECT 0.43 5.845 1.25 6.17 ;
        RECT 0.43 5.59 1.25 5.845 ;
        RECT 0.43 5.59 1.01 6.59 ;
        RECT 0.43 6.01 1.01 7.01 ;
        RECT 0.43 6.43 1.49 7.01 ;
        RECT 0.91 6.43 1.97 7.01 ;
        RECT 2.065 4.31 2.95 5.005 ;
        RECT 2.065 4.305 2.515 4.935 ;
        RECT 2.065 4.31 2.995 4.93 ;
        RECT 2.065 5.005 2.95 5.425 ;
        RECT 2.11 5.845 2.95 6.265 ;
        RECT 1.37 6.265 2.95 7.03 ;
        RECT 1.805 6.405 2.515 7.035 ;
        RECT 1.325 6.41 2.995 7.03 ;
        RECT 2.065 5.075 3.17 5.425 ;
        RECT 2.285 4.725 2.995 5.355 ;
        RECT 2.065 5.005 3.475 5.075 ;
        RECT 2.065 4.73 3.475 5.005 ;
        RECT 2.11 5.495 3.17 5.845 ;
        RECT 2.285 5.565 2.995 6.195 ;
    LAYER Metal3 ;
        RECT 1.85 1.615 2.47 1.745 ;
        RECT 1.805 0.53 2.515 0.905 ;
        RECT 1.805 2.455 2.515 2.555 ;
        RECT 2.11 2.555 2.515 2.83 ;
        RECT 3.03 1.745 3.43 2.41 ;
        RECT 2.765 1.37 3.475 1.745 ;
        RECT 3.03 1.745 3.475 1.99 ;
        RECT 3.03 1.79 3.43 2.455 ;
        RECT 2.765 2.455 3.475 2.83 ;
        RECT 3.03 2.21 3.475 2.455 ;
        RECT 0.41 2.63 1.03 4.93 ;
        RECT 0.365 2.63 1.075 3.25 ;
        RECT 0.365 4.31 1.075 4.93 ;
        RECT 2.81 2.63 3.43 4.93 ;
        RECT 2.765 2.63 3.475 3.25 ;
        RECT 2.765 4.31 3.475 4.93 ;
        RECT 2.065 5.425 2.47 5.495 ;
        RECT 2.065 4.31 2.47 5.005 ;
        RECT 2.065 4.31 2.515 4.93 ;
        RECT 2.065 5.005 2.47 5.425 ;
        RECT 2.11 5.495 2.47 5.845 ;
        RECT 2.11 5.845 2.47 6.265 ;
        RECT 1.85 6.265 2.47 7.03 ;
        RECT 1.805 6.41 2.515 7.03 ;
        RECT 2.33 4.73 2.95 5.77 ;
        RECT 2.285 4.73 2.995 5.35 ;
        RECT 2.33 5.15 2.95 6.19 ;
        RECT 2.285 5.57 2.995 6.19 ;
  END
END cairn_tspcdff_1

END LIBRARY
