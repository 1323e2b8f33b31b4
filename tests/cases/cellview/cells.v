// Made-up cell models for the cell view reader tests.
`timescale 1ns / 1ps

module case_flop (
    Q  ,
    Q_N,
    CLK,
    D
);
    output Q  ;
    output Q_N;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P `UNIT_DELAY dff0 (buf_Q , D, CLK );
    buf                                    buf0 (Q     , buf_Q  );
    not                                    not0 (Q_N   , buf_Q  );
endmodule

module case_flop (
    Q   ,
    Q_N ,
    CLK ,
    D   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    output Q_N ;
    input  CLK ;
    input  D   ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P_pp$PG$N `UNIT_DELAY dff0 (buf_Q , D, CLK, , VPWR, VGND);
    buf                                            buf0 (Q     , buf_Q               );
    not                                            not0 (Q_N   , buf_Q               );
endmodule

module case_flop (
    Q  ,
    Q_N,
    CLK,
    D
);
    output Q  ;
    output Q_N;
    input  CLK;
    input  D  ;

    supply1 VPWR;
    supply0 VGND;

    wire buf_Q;
    reg  notifier;

    sky130_fd_sc_hd__udp_dff$P_pp$PG$N dff0 (buf_Q , D, CLK, notifier, VPWR, VGND);
    buf                                buf0 (Q     , buf_Q                        );
    not                                not0 (Q_N   , buf_Q                        );

specify
( posedge CLK => ( Q : CLK ) ) = ( 0:0:0 , 0:0:0 ) ;
$setuphold ( posedge CLK , posedge D , 0:0:0 , 0:0:0 , notifier ) ;
endspecify
endmodule

module case_latch (
    Q   ,
    D   ,
    GATE
);
    output Q   ;
    input  D   ;
    input  GATE;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dlatch$P dlatch0 (buf_Q , D, GATE );
    buf                           buf0    (Q     , buf_Q   );
endmodule

module case_latch (
    Q   ,
    D   ,
    GATE,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    input  D   ;
    input  GATE;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dlatch$P_pp$PG$N dlatch0 (buf_Q , D, GATE, , VPWR, VGND);
    buf                                   buf0    (Q     , buf_Q                 );
endmodule

module case_twice (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , D, CLK );
    buf                        buf0 (Q     , buf_Q  );
    not                        not0 (Q     , buf_Q  );
endmodule

module case_twice (
    Q   ,
    CLK ,
    D   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    input  CLK ;
    input  D   ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P_pp$PG$N dff0 (buf_Q , D, CLK, , VPWR, VGND);
    buf                                buf0 (Q     , buf_Q               );
    not                                not0 (Q     , buf_Q               );
endmodule

module case_unpowered (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , D, CLK );
    buf                        buf0 (Q     , buf_Q  );
endmodule

module case_unpowered (
    Q   ,
    CLK ,
    D   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    input  CLK ;
    input  D   ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , D, CLK );
    buf                        buf0 (Q     , buf_Q  );
endmodule

module case_plain_only (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , D, CLK );
    buf                        buf0 (Q     , buf_Q  );
endmodule

module case_ports (
    Q  ,
    CLK,
    DATA
);
    output Q   ;
    input  CLK ;
    input  DATA;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , DATA, CLK );
    buf                        buf0 (Q     , buf_Q     );
endmodule

module case_ports (
    Q   ,
    CLK ,
    DATA,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    input  CLK ;
    input  DATA;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P_pp$PG$N dff0 (buf_Q , DATA, CLK, , VPWR, VGND);
    buf                                buf0 (Q     , buf_Q                  );
endmodule

module case_garbled (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 buf_Q , D, CLK ;
    buf                        buf0 (Q     , buf_Q  );
endmodule

module case_direction (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P dff0 (buf_Q , D, CLK );
    buf                        buf0 (Q     , buf_Q  );
endmodule

module case_direction (
    Q   ,
    CLK ,
    D   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Q   ;
    input  CLK ;
    input  D   ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$P_pp$PG$N dff0 (buf_Q , D, CLK, , VPWR, VGND);
    buf                                buf0 (Q     , buf_Q               );
endmodule
