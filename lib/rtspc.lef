VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rtspc_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.54 BY 5.04 ;
END rtspc_site

MACRO rtspc_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_buf_1 0 0 ;
  SIZE 1.62 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1209 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.95 1.5 2.25 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.11 0.4 3.55 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 4.11 0.94 4.72 ;
        RECT 0 4.72 1.62 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.62 0.32 ;
        RECT 0.68 0.32 0.94 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.22 0.74 1.48 1.39 ;
      RECT 0.68 1.13 1.22 1.39 ;
      RECT 0.68 1.39 0.94 3.29 ;
      RECT 0.68 3.29 1.22 3.55 ;
      RECT 1.22 3.29 1.48 4.11 ;
  END
END rtspc_buf_1

MACRO rtspc_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_buf_4 0 0 ;
  SIZE 3.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.82 1.95 3.12 2.25 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.11 0.94 1.13 ;
        RECT 1.76 1.11 2.02 1.39 ;
        RECT 0.68 1.13 1.76 1.39 ;
        RECT 0.68 1.39 0.94 3.29 ;
        RECT 0.68 3.29 2.02 3.55 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 2.56 4.37 ;
        RECT 1.22 4.37 1.48 4.72 ;
        RECT 0 4.72 3.24 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 3.24 0.32 ;
        RECT 0.14 0.32 2.3 0.55 ;
        RECT 2.3 0.32 2.56 0.93 ;
        RECT 0.14 0.55 0.4 0.93 ;
        RECT 1.22 0.55 1.48 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.84 1.11 3.1 1.39 ;
      RECT 2.3 1.13 2.84 1.39 ;
      RECT 2.3 1.39 2.56 3.29 ;
      RECT 2.03 1.97 2.3 2.23 ;
      RECT 1.49 2.81 2.3 3.07 ;
      RECT 2.3 3.29 3.1 3.55 ;
  END
END rtspc_buf_4

MACRO rtspc_cbit_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_cbit_1 0 0 ;
  SIZE 5.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 1.11 3.93 1.41 ;
        RECT 3.365 1.155 3.63 1.365 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 0.74 0.4 4.11 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 4.11 0.94 4.72 ;
        RECT 1.76 4.11 2.02 4.72 ;
        RECT 2.84 4.11 3.1 4.72 ;
        RECT 4.46 4.11 4.72 4.72 ;
        RECT 0 4.72 5.4 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 5.4 0.32 ;
        RECT 0.68 0.32 0.94 0.93 ;
        RECT 3.92 0.32 4.18 0.93 ;
        RECT 5 0.32 5.26 0.93 ;
        RECT 0.94 0.67 1.48 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.03 0.67 2.56 0.93 ;
      RECT 2.84 0.67 3.1 1.13 ;
      RECT 4.46 0.67 4.72 1.13 ;
      RECT 2.03 0.93 2.29 1.39 ;
      RECT 0.95 1.13 2.03 1.39 ;
      RECT 2.57 1.13 3.1 1.39 ;
      RECT 4.46 1.13 4.99 1.39 ;
      RECT 1.22 1.39 1.48 4.37 ;
      RECT 2.57 1.39 2.83 1.97 ;
      RECT 4.73 1.39 4.99 3.65 ;
      RECT 2.03 1.97 2.83 2.23 ;
      RECT 3.11 1.97 4.73 2.23 ;
      RECT 1.48 2.81 4.45 3.07 ;
      RECT 0.95 3.23 1.22 3.49 ;
      RECT 1.76 3.65 2.3 3.91 ;
      RECT 2.3 3.65 2.56 4.37 ;
      RECT 3.38 3.65 3.64 4.37 ;
      RECT 3.64 3.65 4.99 3.91 ;
  END
END rtspc_cbit_1

MACRO rtspc_dff9_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_dff9_1 0 0 ;
  SIZE 5.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 3.65 5.26 3.91 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.55 2.37 2.85 2.67 ;
        RECT 2.85 2.415 3.115 2.625 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.11 0.94 1.13 ;
        RECT 0.41 1.13 0.94 1.39 ;
        RECT 0.94 1.155 0.955 1.365 ;
        RECT 0.41 1.39 0.67 3.29 ;
        RECT 0.41 3.29 0.94 3.55 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 1.76 4.11 2.3 4.37 ;
        RECT 2.3 4.11 2.56 4.72 ;
        RECT 4.46 4.11 4.72 4.72 ;
        RECT 0 4.72 5.4 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 5.4 0.32 ;
        RECT 0.14 0.32 0.4 0.93 ;
        RECT 2.3 0.32 2.56 0.93 ;
        RECT 3.92 0.32 4.18 0.93 ;
        RECT 5 0.32 5.26 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.22 0.67 1.48 4.37 ;
      RECT 2.84 0.67 3.1 1.39 ;
      RECT 4.46 0.67 4.72 1.39 ;
      RECT 2.03 1.13 2.84 1.39 ;
      RECT 3.38 1.13 4.46 1.39 ;
      RECT 2.03 1.39 2.29 3.23 ;
      RECT 3.38 1.39 3.64 4.37 ;
      RECT 0.95 1.97 1.22 2.23 ;
      RECT 3.11 1.97 3.38 2.23 ;
      RECT 2.03 3.23 2.84 3.49 ;
      RECT 2.84 3.23 3.1 4.37 ;
      RECT 2.03 3.49 2.29 3.91 ;
  END
END rtspc_dff9_1

MACRO rtspc_dff9n_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_dff9n_1 0 0 ;
  SIZE 3.78 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.39 3.21 0.69 3.51 ;
        RECT 0.125 3.255 0.39 3.465 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.53 1.23 1.83 ;
        RECT 0.665 1.575 0.93 1.785 ;
    END
  END CLK
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.38 0.87 3.64 3.76 ;
        RECT 2.84 3.76 3.64 4.02 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 2.3 4.11 2.56 4.72 ;
        RECT 0 4.72 3.78 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 3.78 0.32 ;
        RECT 0.68 0.32 2.3 0.55 ;
        RECT 2.3 0.32 2.56 0.93 ;
        RECT 0.68 0.55 0.94 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.14 0.67 0.4 2.39 ;
      RECT 1.76 0.87 2.02 1.39 ;
      RECT 2.02 1.13 2.29 1.39 ;
      RECT 2.03 1.39 2.29 3.23 ;
      RECT 2.29 1.55 2.83 1.81 ;
      RECT 0.14 2.39 1.75 2.65 ;
      RECT 1.22 2.65 1.48 4.37 ;
      RECT 1.76 3.23 2.02 4.27 ;
      RECT 2.02 3.23 2.83 3.49 ;
  END
END rtspc_dff9n_1

MACRO rtspc_div2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_div2_1 0 0 ;
  SIZE 5.94 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.74 1.95 2.31 2.25 ;
        RECT 3.36 1.95 3.93 2.25 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.5 1.5 3.09 ;
        RECT 5.52 1.5 5.82 2.79 ;
        RECT 3.63 2.79 3.93 3.09 ;
        RECT 4.98 2.79 5.82 3.09 ;
        RECT 2.28 3.19 2.58 3.49 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 4.09 3.66 4.39 ;
        RECT 5.52 4.09 5.82 4.72 ;
        RECT 1.2 4.39 1.5 4.72 ;
        RECT 0 4.72 5.94 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 5.94 0.32 ;
        RECT 1.74 0.32 2.04 0.95 ;
        RECT 4.44 0.32 5.52 0.57 ;
        RECT 5.52 0.32 5.82 0.95 ;
        RECT 4.44 0.57 4.74 0.95 ;
        RECT 0.12 0.65 1.74 0.95 ;
        RECT 3.9 0.65 4.44 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.28 0.65 3.66 0.95 ;
      RECT 4.98 0.975 5.28 1.5 ;
      RECT 4.44 1.5 5.28 1.8 ;
      RECT 2.55 1.55 3.12 1.85 ;
      RECT 4.44 1.8 4.74 3.29 ;
      RECT 2.55 1.85 2.85 2.67 ;
      RECT 0.39 1.95 0.69 3.29 ;
      RECT 1.74 2.79 2.04 3.59 ;
      RECT 3.09 2.79 3.39 3.29 ;
      RECT 0.39 3.29 1.74 3.59 ;
      RECT 3.09 3.29 4.74 3.59 ;
      RECT 3.9 4.05 5.28 4.35 ;
    LAYER Metal2 ;
      RECT 2.01 1.95 3.66 2.25 ;
      RECT 1.2 2.79 5.28 3.09 ;
      RECT 2.28 3.09 2.58 3.49 ;
  END
END rtspc_div2_1

MACRO rtspc_div2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_div2s_1 0 0 ;
  SIZE 3.78 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.93 1.95 1.23 2.25 ;
        RECT 0.665 1.995 0.93 2.205 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.82 1.25 3.12 4.39 ;
        RECT 0.39 3.21 2.82 3.51 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 4.09 0.42 4.72 ;
        RECT 1.74 4.09 2.04 4.72 ;
        RECT 3.36 4.09 3.66 4.72 ;
        RECT 0 4.72 3.78 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 3.78 0.32 ;
        RECT 0.12 0.32 0.42 0.95 ;
        RECT 1.2 0.32 1.5 0.95 ;
        RECT 3.36 0.32 3.66 0.95 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.66 0.65 0.96 1.55 ;
      RECT 1.74 0.65 2.04 0.95 ;
      RECT 2.28 0.95 2.58 1.25 ;
      RECT 0.96 1.25 1.47 1.55 ;
      RECT 1.47 1.25 1.77 1.83 ;
      RECT 3.36 1.25 3.66 2.25 ;
      RECT 1.74 2.37 2.31 2.67 ;
      RECT 3.36 3.21 3.66 3.51 ;
      RECT 1.2 3.79 1.5 4.09 ;
      RECT 2.28 3.79 2.58 4.09 ;
      RECT 0.66 4.09 0.96 4.39 ;
    LAYER Metal2 ;
      RECT 1.74 0.27 3.36 0.57 ;
      RECT 3.36 0.27 3.66 1.55 ;
      RECT 1.74 0.57 2.04 0.95 ;
      RECT 2.28 0.95 2.58 4.09 ;
      RECT 1.2 1.25 1.5 4.09 ;
      RECT 1.74 2.37 2.04 4.47 ;
      RECT 2.58 3.21 3.66 3.51 ;
      RECT 0.66 4.09 0.96 4.47 ;
      RECT 0.66 4.47 2.04 4.77 ;
  END
END rtspc_div2s_1

MACRO rtspc_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_fill_1 0 0 ;
  SIZE 0.54 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.72 0.54 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 0.54 0.32 ;
    END
  END VSS
END rtspc_fill_1

MACRO rtspc_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_fill_2 0 0 ;
  SIZE 1.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.72 1.08 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.08 0.32 ;
    END
  END VSS
END rtspc_fill_2

MACRO rtspc_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_inv_1 0 0 ;
  SIZE 1.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.55 0.4 3.07 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.11 0.94 3.55 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 0 4.72 1.08 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.08 0.32 ;
        RECT 0.14 0.32 0.4 0.93 ;
    END
  END VSS
END rtspc_inv_1

MACRO rtspc_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_inv_4 0 0 ;
  SIZE 2.7 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.55 0.4 2.81 ;
        RECT 0.14 2.81 1.48 3.07 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.11 0.94 1.13 ;
        RECT 1.76 1.11 2.02 3.29 ;
        RECT 0.68 1.13 1.76 1.39 ;
        RECT 0.68 3.29 2.02 3.55 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 2.56 4.37 ;
        RECT 1.22 4.37 1.48 4.72 ;
        RECT 0 4.72 2.7 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 2.7 0.32 ;
        RECT 0.14 0.32 2.3 0.55 ;
        RECT 2.3 0.32 2.56 0.93 ;
        RECT 0.14 0.55 0.4 0.93 ;
        RECT 1.22 0.55 1.48 0.93 ;
    END
  END VSS
END rtspc_inv_4

MACRO rtspc_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_nand2_1 0 0 ;
  SIZE 1.62 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.22 1.55 1.48 3.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.55 0.4 3.07 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 0.71 1.48 0.97 ;
        RECT 0.68 0.97 0.94 3.55 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 0.4 4.11 1.48 4.37 ;
        RECT 0 4.72 1.62 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.62 0.32 ;
        RECT 0.14 0.32 0.4 0.93 ;
    END
  END VSS
END rtspc_nand2_1

MACRO rtspc_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_nor2_1 0 0 ;
  SIZE 1.62 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.22 1.55 1.48 3.07 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 1.55 0.4 3.07 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.68 1.11 0.94 3.29 ;
        RECT 0.14 3.29 0.94 3.55 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.22 4.11 1.48 4.72 ;
        RECT 0 4.72 1.62 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.62 0.32 ;
        RECT 0.14 0.32 1.22 0.55 ;
        RECT 1.22 0.32 1.48 0.93 ;
        RECT 0.14 0.55 0.4 0.93 ;
    END
  END VSS
END rtspc_nor2_1

MACRO rtspc_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_tap 0 0 ;
  SIZE 1.62 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.28 3.04 0.44 4.72 ;
        RECT 1.18 3.04 1.34 4.72 ;
        RECT 0 4.72 1.62 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.62 0.32 ;
        RECT 0.28 0.32 0.44 2 ;
        RECT 1.18 0.32 1.34 2 ;
    END
  END VSS
END rtspc_tap

MACRO rtspc_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_tiehi 0 0 ;
  SIZE 1.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.66 4.09 0.96 4.39 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 0 4.72 1.08 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.08 0.32 ;
        RECT 0.14 0.32 0.4 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.68 0.67 0.94 1.13 ;
      RECT 0.41 1.13 0.94 1.39 ;
      RECT 0.41 1.39 0.67 3.91 ;
  END
END rtspc_tiehi

MACRO rtspc_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN rtspc_tielo 0 0 ;
  SIZE 1.08 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rtspc_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 0.65 0.42 0.95 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.14 4.11 0.4 4.72 ;
        RECT 0 4.72 1.08 5.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.32 1.08 0.32 ;
        RECT 0.68 0.32 0.94 0.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.41 1.13 0.67 3.65 ;
      RECT 0.41 3.65 0.94 3.91 ;
      RECT 0.68 3.91 0.94 4.37 ;
  END
END rtspc_tielo

END LIBRARY
