# retune_domino: footed domino cells for IHP SG13G2 (retune-domino). Written by domino/views/lef.py from the
# generated GDS; do not edit. Read with the kit's sg13g2_tech.lef.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dom_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 2.945 3.465 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 2.335 3.465 2.765 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.31 1.945 3.025 2.155 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4180 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.095 ;
        RECT 0.85 1.945 1.79 2.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.335 0.34 3.56 ;
        RECT 1.15 1.49 3.5 1.65 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.335 1.36 3.56 ;
        RECT 1.97 0.22 2.13 1.31 ;
        RECT 1.97 1.65 2.13 2.595 ;
        RECT 2.48 0.5 2.64 1.31 ;
        RECT 2.48 2.335 2.64 3.56 ;
        RECT 3.5 0.5 3.66 1.65 ;
  END
END dom_and2_1

MACRO dom_and2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and2_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 2.945 4.425 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.66 2.335 3.945 2.765 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.12 1.945 3.55 2.155 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.945 ;
        RECT 0.18 1.945 1.2 2.155 ;
        RECT 0.18 2.155 0.34 3.245 ;
        RECT 1.2 0.5 1.36 3.245 ;
        RECT 1.36 1.945 2.6 2.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.335 0.85 3.56 ;
        RECT 1.66 1.49 4.31 1.65 ;
        RECT 1.71 0.22 1.87 0.76 ;
        RECT 1.71 2.335 1.87 3.56 ;
        RECT 2.78 0.22 2.94 1.31 ;
        RECT 2.78 1.65 2.94 2.595 ;
        RECT 3.29 0.5 3.45 1.31 ;
        RECT 3.29 2.335 3.45 3.56 ;
        RECT 4.31 0.5 4.47 1.65 ;
  END
END dom_and2_2

MACRO dom_and3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and3_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.335 3.945 2.765 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.945 3.535 3.375 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.98 2.335 3.465 2.765 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.41 1.945 3.025 2.155 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4370 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.145 ;
        RECT 0.85 1.945 1.89 2.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.335 0.34 3.56 ;
        RECT 1.15 1.49 4.025 1.65 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.335 1.36 3.56 ;
        RECT 2.07 0.22 2.23 1.21 ;
        RECT 2.07 1.65 2.23 2.595 ;
        RECT 2.61 0.5 2.77 1.31 ;
        RECT 2.61 2.335 2.77 3.56 ;
        RECT 4.025 0.5 4.185 1.65 ;
  END
END dom_and3_1

MACRO dom_and3_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and3_2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 2.285 4.54 2.715 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.895 4.145 3.325 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.59 2.285 3.945 2.715 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.02 1.895 3.505 2.105 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8640 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.895 ;
        RECT 0.18 1.895 1.2 2.105 ;
        RECT 0.18 2.105 0.34 3.145 ;
        RECT 1.2 0.5 1.36 3.145 ;
        RECT 1.36 1.895 2.5 2.105 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.285 0.85 3.56 ;
        RECT 1.66 1.44 4.635 1.6 ;
        RECT 1.71 0.22 1.87 0.76 ;
        RECT 1.71 2.285 1.87 3.56 ;
        RECT 2.68 0.22 2.84 1.21 ;
        RECT 2.68 1.6 2.84 2.545 ;
        RECT 3.22 0.5 3.38 1.26 ;
        RECT 3.22 2.285 3.38 3.56 ;
        RECT 4.635 0.5 4.795 1.6 ;
  END
END dom_and3_2

MACRO dom_and4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and4_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 2.845 4.425 3.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.235 4.03 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.845 3.635 3.275 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.08 2.235 3.465 2.665 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 1.845 3.025 2.055 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4750 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.145 ;
        RECT 0.85 1.845 1.99 2.055 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.235 0.34 3.56 ;
        RECT 1.15 1.39 4.52 1.55 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.235 1.36 3.56 ;
        RECT 2.17 0.22 2.33 1.16 ;
        RECT 2.17 1.55 2.33 2.495 ;
        RECT 2.71 0.5 2.87 1.21 ;
        RECT 2.71 2.235 2.87 3.56 ;
        RECT 4.52 0.5 4.68 1.55 ;
  END
END dom_and4_1

MACRO dom_and4_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and4_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.185 2.845 4.425 3.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.235 3.95 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.845 3.555 3.275 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3 2.235 3.465 2.665 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 1.845 3.025 2.055 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.095 ;
        RECT 0.85 1.845 1.94 2.055 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.235 0.34 3.56 ;
        RECT 1.15 1.39 4.44 1.55 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.235 1.36 3.56 ;
        RECT 2.12 0.22 2.28 1.21 ;
        RECT 2.12 1.55 2.28 2.495 ;
        RECT 2.63 0.5 2.79 1.21 ;
        RECT 2.63 2.235 2.79 3.56 ;
        RECT 4.44 0.5 4.6 1.55 ;
  END
END dom_and4_2

MACRO dom_ao21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_ao21_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.195 2.845 3.465 3.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.235 2.985 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.705 2.235 3.945 2.665 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.26 1.845 3.025 2.055 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 2.945 ;
        RECT 0.85 1.845 1.74 2.055 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.235 0.34 3.56 ;
        RECT 1.15 1.39 3.45 1.55 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.235 1.36 3.56 ;
        RECT 1.92 0.22 2.08 1.21 ;
        RECT 1.92 1.55 2.08 2.495 ;
        RECT 2.43 0.44 3.96 0.6 ;
        RECT 2.43 0.6 2.59 1.21 ;
        RECT 2.43 2.235 2.59 3.56 ;
        RECT 3.45 0.78 3.61 1.55 ;
        RECT 3.96 0.44 4.12 1.16 ;
  END
END dom_ao21_1

MACRO dom_ao21_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_ao21_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.845 3.555 3.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3 2.235 3.465 2.665 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.235 4.065 2.665 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 1.845 3.025 2.055 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.095 ;
        RECT 0.85 1.845 1.94 2.055 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.235 0.34 3.56 ;
        RECT 1.15 1.39 3.65 1.55 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.235 1.36 3.56 ;
        RECT 2.12 0.22 2.28 1.21 ;
        RECT 2.12 1.55 2.28 2.495 ;
        RECT 2.63 0.44 4.16 0.6 ;
        RECT 2.63 0.6 2.79 1.21 ;
        RECT 2.63 2.235 2.79 3.56 ;
        RECT 3.65 0.78 3.81 1.55 ;
        RECT 4.16 0.44 4.32 1.16 ;
  END
END dom_ao21_2

MACRO dom_ao22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_ao22_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.745 2.985 3.175 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.39 2.135 2.985 2.565 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.135 3.465 2.565 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.69 2.745 3.945 3.175 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1235 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.85 1.745 2.545 1.955 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4590 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 3.145 ;
        RECT 0.34 1.745 1.33 1.955 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.64 1.29 3.04 1.45 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.135 0.85 3.56 ;
        RECT 1.51 0.22 1.67 1.11 ;
        RECT 1.51 1.45 1.67 2.395 ;
        RECT 2.02 0.44 3.945 0.6 ;
        RECT 2.02 0.6 2.18 1.11 ;
        RECT 2.02 2.135 2.18 3.56 ;
        RECT 3.04 0.78 3.2 1.45 ;
        RECT 3.945 0.44 4.105 1.06 ;
  END
END dom_ao22_1

MACRO dom_ao22_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_ao22_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.695 2.985 3.125 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.42 2.085 2.985 2.515 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.085 3.485 2.515 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.72 2.695 3.945 3.125 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.85 1.695 2.545 1.905 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 2.895 ;
        RECT 0.34 1.695 1.33 1.905 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.64 1.24 3.07 1.4 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.085 0.85 3.56 ;
        RECT 1.51 0.22 1.67 0.86 ;
        RECT 1.51 1.4 1.67 2.345 ;
        RECT 2.05 0.44 3.975 0.6 ;
        RECT 2.05 0.6 2.21 1.06 ;
        RECT 2.05 2.085 2.21 3.56 ;
        RECT 3.07 0.78 3.23 1.4 ;
        RECT 3.975 0.44 4.135 1.06 ;
  END
END dom_ao22_2

MACRO dom_clkbuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_clkbuf_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2340 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 1.795 0.625 2.005 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.825 0.5 1.985 1.795 ;
        RECT 1.825 1.795 2.845 2.005 ;
        RECT 1.825 2.005 1.985 3.145 ;
        RECT 2.845 0.5 3.005 3.145 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.295 0.22 0.455 1.16 ;
        RECT 0.295 2.185 0.455 3.56 ;
        RECT 0.805 0.5 0.965 3.245 ;
        RECT 0.965 1.34 1.275 1.5 ;
        RECT 1.315 0.22 1.475 1.06 ;
        RECT 1.315 2.185 1.475 3.56 ;
        RECT 2.335 0.22 2.495 1.06 ;
        RECT 2.335 2.185 2.495 3.56 ;
        RECT 3.355 0.22 3.515 1.06 ;
        RECT 3.355 2.185 3.515 3.56 ;
  END
END dom_clkbuf_1

MACRO dom_cmp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_cmp_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.78 2.835 5.23 3.265 ;
    END
  END A
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.165 2.225 4.835 2.655 ;
    END
  END BN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 2.225 3.845 2.655 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1794 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.24 1.835 2.67 2.045 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3724 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 2.745 ;
        RECT 0.85 1.835 1.72 2.045 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 5.325 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.44 4.42 0.6 ;
        RECT 2.41 0.6 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 3.43 0.78 3.59 1.38 ;
        RECT 4.42 0.44 4.58 1.2 ;
        RECT 5.325 0.78 5.485 1.54 ;
  END
END dom_cmp_1

MACRO dom_maj3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_maj3_1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 2.945 5.715 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.66 2.335 4.725 2.765 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.045 2.335 6.11 2.765 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1495 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.12 1.945 3.55 2.155 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 1.945 ;
        RECT 0.18 1.945 1.2 2.155 ;
        RECT 0.18 2.155 0.34 3.245 ;
        RECT 1.2 0.5 1.36 3.245 ;
        RECT 1.36 1.945 2.6 2.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.335 0.85 3.56 ;
        RECT 1.66 1.49 6.205 1.65 ;
        RECT 1.71 0.22 1.87 0.76 ;
        RECT 1.71 2.335 1.87 3.56 ;
        RECT 2.78 0.22 2.94 1.31 ;
        RECT 2.78 1.65 2.94 2.595 ;
        RECT 3.29 0.44 5.3 0.6 ;
        RECT 3.29 0.6 3.45 1.31 ;
        RECT 3.29 2.335 3.45 3.56 ;
        RECT 4.31 0.78 4.47 1.49 ;
        RECT 5.3 0.44 5.46 1.31 ;
        RECT 6.205 0.78 6.365 1.65 ;
  END
END dom_maj3_1

MACRO dom_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_mux2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.845 3.465 3.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.235 3.965 2.665 ;
    END
  END B
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.9 2.235 3.465 2.665 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 2.845 4.425 3.275 ;
    END
  END SN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1365 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.845 3.025 2.055 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 2.895 ;
        RECT 0.85 1.845 1.84 2.055 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.235 0.34 3.56 ;
        RECT 1.15 1.39 3.55 1.55 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.235 1.36 3.56 ;
        RECT 2.02 0.22 2.18 1.21 ;
        RECT 2.02 1.55 2.18 2.495 ;
        RECT 2.53 0.44 4.455 0.6 ;
        RECT 2.53 0.6 2.69 1.21 ;
        RECT 2.53 2.235 2.69 3.56 ;
        RECT 3.55 0.78 3.71 1.55 ;
        RECT 4.455 0.44 4.615 1.16 ;
  END
END dom_mux2_1

MACRO dom_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.47 2.085 2.985 2.515 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.695 3.14 3.125 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 1.695 2.545 1.905 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4590 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 3.095 ;
        RECT 0.34 1.695 1.38 1.905 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.64 1.24 2.725 1.4 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.085 0.85 3.56 ;
        RECT 1.56 0.22 1.72 1.01 ;
        RECT 1.56 1.4 1.72 2.345 ;
        RECT 2.1 0.44 3.235 0.6 ;
        RECT 2.1 0.6 2.26 1.06 ;
        RECT 2.1 2.085 2.26 3.56 ;
        RECT 2.725 0.78 2.885 1.4 ;
        RECT 3.235 0.44 3.395 1.06 ;
  END
END dom_or2_1

MACRO dom_or2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or2_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3 2.185 3.465 2.615 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.795 3.67 3.225 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1300 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.46 1.795 3.025 2.005 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3610 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 2.795 ;
        RECT 0.85 1.795 1.94 2.005 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.185 0.34 3.56 ;
        RECT 1.15 1.34 3.255 1.5 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.185 1.36 3.56 ;
        RECT 2.12 0.22 2.28 1.16 ;
        RECT 2.12 1.5 2.28 2.445 ;
        RECT 2.63 0.44 3.765 0.6 ;
        RECT 2.63 0.6 2.79 1.16 ;
        RECT 2.63 2.185 2.79 3.56 ;
        RECT 3.255 0.78 3.415 1.5 ;
        RECT 3.765 0.44 3.925 1.06 ;
  END
END dom_or2_2

MACRO dom_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or4_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 2.135 4.425 2.565 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 2.745 4.62 3.175 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.97 2.135 5.385 2.565 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0845 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.48 2.745 5.865 3.175 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2470 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.745 3.025 1.955 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5130 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.145 ;
        RECT 0.85 1.745 1.84 1.955 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.18 0.22 0.34 0.76 ;
        RECT 0.18 2.135 0.34 3.56 ;
        RECT 1.15 1.29 5.225 1.45 ;
        RECT 1.2 0.22 1.36 0.76 ;
        RECT 1.2 2.135 1.36 3.56 ;
        RECT 2.02 0.22 2.18 0.96 ;
        RECT 2.02 1.45 2.18 2.495 ;
        RECT 2.53 0.5 2.69 0.95 ;
        RECT 2.53 0.95 3.58 1.11 ;
        RECT 2.53 2.135 2.69 3.56 ;
        RECT 3.04 0.22 3.2 0.77 ;
        RECT 3.58 0.44 5.735 0.6 ;
        RECT 3.58 0.6 3.74 1.11 ;
        RECT 4.205 0.78 4.365 1.29 ;
        RECT 4.715 0.6 4.875 1.11 ;
        RECT 5.225 0.78 5.385 1.45 ;
        RECT 5.735 0.44 5.895 1.11 ;
  END
END dom_or4_1

MACRO dom_or4_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or4_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.67 2.085 2.985 2.515 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.18 2.695 3.465 3.125 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.69 2.085 3.945 2.515 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 2.695 4.425 3.125 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0910 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.1 1.695 2.545 1.905 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 2.745 ;
        RECT 0.34 1.695 1.58 1.905 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.64 1.24 3.945 1.4 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.085 0.85 3.56 ;
        RECT 1.76 0.22 1.92 0.86 ;
        RECT 1.76 1.4 1.92 2.345 ;
        RECT 2.3 0.44 4.455 0.6 ;
        RECT 2.3 0.6 2.46 1.06 ;
        RECT 2.3 2.085 2.46 3.56 ;
        RECT 2.925 0.78 3.085 1.24 ;
        RECT 3.435 0.6 3.595 1.06 ;
        RECT 3.945 0.78 4.105 1.4 ;
        RECT 4.455 0.44 4.615 1.06 ;
  END
END dom_or4_2

END LIBRARY
