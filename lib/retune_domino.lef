# retune_domino: footed domino cells for IHP SG13G2 (retune-domino). Written by domino/lef.py from the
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
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.245 2.945 3.465 3.375 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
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
    ANTENNADIFFAREA 0.4560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.5 0.85 3.195 ;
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

MACRO dom_and3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and3_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.57 2.225 3.945 2.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 2.835 3.465 3.265 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.225 2.985 2.655 ;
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
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 3.825 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.5 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 3.825 0.5 3.985 1.54 ;
  END
END dom_and3_1

MACRO dom_and4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_and4_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 2.835 4.125 3.265 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.57 2.225 3.945 2.655 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 2.835 3.465 3.265 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.225 2.985 2.655 ;
    END
  END D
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
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 4.22 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.5 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 4.22 0.5 4.38 1.54 ;
  END
END dom_and4_1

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
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 2.835 3.465 3.265 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.225 2.985 2.655 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 2.225 3.945 2.655 ;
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
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 3.43 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.44 3.94 0.6 ;
        RECT 2.41 0.6 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 3.43 0.78 3.59 1.54 ;
        RECT 3.94 0.44 4.1 1.2 ;
  END
END dom_ao21_1

MACRO dom_ao22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_ao22_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 2.835 3.465 3.265 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.225 2.985 2.655 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 2.225 3.945 2.655 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.08 2.835 4.425 3.265 ;
    END
  END D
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
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 3.43 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.44 4.335 0.6 ;
        RECT 2.41 0.6 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 3.43 0.78 3.59 1.54 ;
        RECT 4.335 0.44 4.495 1.2 ;
  END
END dom_ao22_1

MACRO dom_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 2.225 2.985 2.655 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 2.835 3.465 3.265 ;
    END
  END B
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
        RECT 0.18 0.22 0.34 0.88 ;
        RECT 0.18 2.225 0.34 3.56 ;
        RECT 1.15 1.38 3.035 1.54 ;
        RECT 1.2 0.22 1.36 0.88 ;
        RECT 1.2 2.225 1.36 3.56 ;
        RECT 1.9 0.22 2.06 1.2 ;
        RECT 1.9 1.54 2.06 2.825 ;
        RECT 2.41 0.44 3.545 0.6 ;
        RECT 2.41 0.6 2.57 1.2 ;
        RECT 2.41 2.225 2.57 3.56 ;
        RECT 3.035 0.78 3.195 1.54 ;
        RECT 3.545 0.44 3.705 1.2 ;
  END
END dom_or2_1

MACRO dom_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dom_or4_1 0 0 ;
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
        RECT 2.17 2.085 2.505 2.515 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.68 2.695 2.985 3.125 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.19 2.085 3.465 2.515 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0780 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.7 2.695 3.945 3.125 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1105 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 1.695 2.065 1.905 ;
    END
  END CLK
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.5 0.34 2.745 ;
        RECT 0.34 1.695 1.08 1.905 ;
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
        RECT 0.64 1.24 3.445 1.4 ;
        RECT 0.69 0.22 0.85 0.76 ;
        RECT 0.69 2.085 0.85 3.56 ;
        RECT 1.26 0.22 1.42 1.01 ;
        RECT 1.26 1.4 1.42 2.345 ;
        RECT 1.8 0.44 3.955 0.6 ;
        RECT 1.8 0.6 1.96 1.06 ;
        RECT 1.8 2.085 1.96 3.56 ;
        RECT 2.425 0.78 2.585 1.24 ;
        RECT 2.935 0.6 3.095 1.06 ;
        RECT 3.445 0.78 3.605 1.4 ;
        RECT 3.955 0.44 4.115 1.06 ;
  END
END dom_or4_1

END LIBRARY
