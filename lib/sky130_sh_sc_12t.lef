VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unitsh12t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END unitsh12t

MACRO sky130_sh_sc_12t__fill_1
  CLASS CORE SPACER ;
  FOREIGN sky130_sh_sc_12t__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 0.460 3.665 ;
    END
  END VBP
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.560 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 0.650 4.270 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
  END
END sky130_sh_sc_12t__fill_1

MACRO sky130_sh_sc_12t__fill_2
  CLASS CORE SPACER ;
  FOREIGN sky130_sh_sc_12t__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 0.920 3.665 ;
    END
  END VBP
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.560 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.110 4.270 ;
    END
  END VPB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.000 3.995 0.920 4.165 ;
  END
END sky130_sh_sc_12t__fill_2

MACRO sky130_sh_sc_12t__inv_1
  CLASS CORE ;
  FOREIGN sky130_sh_sc_12t__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 1.380 3.665 ;
    END
  END VBP
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.560 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6765 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.350 1.005 3.645 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2475 ;
    PORT
      LAYER li1 ;
        RECT 0.295 1.445 0.625 1.955 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.375 0.000 0.545 1.020 ;
      RECT 0.375 2.635 0.545 4.080 ;
  END
END sky130_sh_sc_12t__inv_1

MACRO sky130_sh_sc_12t__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN sky130_sh_sc_12t__tapvpwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 0.460 3.665 ;
    END
  END VBP
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.460 0.085 ;
      RECT 0.000 3.995 0.460 4.165 ;
      RECT 0.145 0.000 0.315 1.135 ;
      RECT 0.145 2.495 0.315 4.080 ;
  END
END sky130_sh_sc_12t__tapvpwrvgnd_1

MACRO sky130_sh_sc_12t__tiehi_1
  CLASS CORE ;
  FOREIGN sky130_sh_sc_12t__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 1.380 3.665 ;
    END
  END VBP
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.560 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4100 ;
    PORT
      LAYER li1 ;
        RECT 0.835 2.635 1.005 3.645 ;
    END
  END HI
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.375 0.000 0.545 1.020 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 0.835 0.350 1.005 1.615 ;
      RECT 0.295 1.445 0.625 1.615 ;
      RECT 0.295 1.445 1.005 1.615 ;
  END
END sky130_sh_sc_12t__tiehi_1

MACRO sky130_sh_sc_12t__tielo_1
  CLASS CORE ;
  FOREIGN sky130_sh_sc_12t__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE unitsh12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.475 1.380 3.665 ;
    END
  END VBP
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.560 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.900 1.570 4.270 ;
    END
  END VPB
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2665 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.350 1.005 1.020 ;
    END
  END LO
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
      RECT 0.000 3.995 1.380 4.165 ;
      RECT 0.375 0.000 0.545 1.020 ;
      RECT 0.375 2.635 0.545 4.080 ;
      RECT 0.835 1.445 1.005 3.645 ;
      RECT 0.295 1.445 0.625 1.615 ;
      RECT 0.295 1.445 1.005 1.615 ;
  END
END sky130_sh_sc_12t__tielo_1

END LIBRARY
