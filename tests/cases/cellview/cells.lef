VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO case_flop
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  PIN Q_N
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.600 1.000 2.900 1.500 ;
    END
  END Q_N
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_flop
MACRO case_latch
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END D
  PIN GATE
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_latch
MACRO case_twice
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_twice
MACRO case_unpowered
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_unpowered
MACRO case_plain_only
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_plain_only
MACRO case_ports
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_ports
MACRO case_garbled
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_garbled
MACRO case_no_verilog
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_no_verilog
MACRO case_direction
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_direction
MACRO case_no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_no_size
MACRO case_no_use
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END
END case_no_use
MACRO case_open
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
  PIN CLK
    USE CLOCK ;
    PORT
      LAYER li1 ;
        RECT 0.200 1.000 0.500 1.500 ;
    END
  END CLK
  PIN D
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.800 1.000 1.100 1.500 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.150 -0.085 0.320 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Q
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.000 1.000 2.300 1.500 ;
    END
  END Q
  OBS
    LAYER li1 ;
      RECT 0.000 0.000 1.000 1.000 ;
  END

END LIBRARY
