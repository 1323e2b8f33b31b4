// Made-up reset flip-flop models for the cell view reader tests.
`timescale 1ns / 1ps

module case_reset (
    Q    ,
    CLK  ,
    D    ,
    RESET
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  RESET;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK, RESET);
    buf                         buf0 (Q     , buf_Q        );
endmodule

module case_reset (
    Q    ,
    CLK  ,
    D    ,
    RESET,
    VPWR ,
    VGND ,
    VPB  ,
    VNB
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  RESET;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;

    wire buf_Q;

    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_gated (
    Q      ,
    Q_N    ,
    CLK    ,
    D      ,
    RESET_B,
    CLEAR_B
);
    output Q      ;
    output Q_N    ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  CLEAR_B;

    wire buf_Q;
    wire RESET;

    nand                        nand0 (RESET , RESET_B, CLEAR_B);
    sky130_fd_sc_hd__udp_dff$PR dff0  (buf_Q , D, CLK, RESET   );
    buf                         buf0  (Q     , buf_Q           );
    not                         not0  (Q_N   , buf_Q           );
endmodule

module case_reset_gated (
    Q      ,
    Q_N    ,
    CLK    ,
    D      ,
    RESET_B,
    CLEAR_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    output Q_N    ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  CLEAR_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    nand                                nand0 (RESET , RESET_B, CLEAR_B           );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0  (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0  (Q     , buf_Q                      );
    not                                 not0  (Q_N   , buf_Q                      );
endmodule

module case_reset_short (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    wire buf_Q;
    wire RESET;

    not                         not0 (RESET , RESET_B);
    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK );
    buf                         buf0 (Q     , buf_Q  );
endmodule

module case_reset_short (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    not                                 not0 (RESET , RESET_B                    );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_long (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    wire buf_Q;
    wire RESET;

    not                         not0 (RESET , RESET_B               );
    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK, RESET, RESET_B);
    buf                         buf0 (Q     , buf_Q                 );
endmodule

module case_reset_long (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    not                                 not0 (RESET , RESET_B                    );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_open (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    wire buf_Q;
    wire RESET;

    not                         not0 (RESET , RESET_B);
    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK,);
    buf                         buf0 (Q     , buf_Q  );
endmodule

module case_reset_open (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    not                                 not0 (RESET , RESET_B                    );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_undriven (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    wire buf_Q;
    wire RESET;

    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK, RESET);
    buf                         buf0 (Q     , buf_Q        );
endmodule

module case_reset_undriven (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_state (
    Q  ,
    CLK,
    D
);
    output Q  ;
    input  CLK;
    input  D  ;

    wire buf_Q;
    wire RESET;

    buf                         buf1 (RESET , buf_Q        );
    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK, RESET);
    buf                         buf0 (Q     , buf_Q        );
endmodule

module case_reset_state (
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
    wire RESET;

    buf                                 buf1 (RESET , buf_Q                      );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule

module case_reset_twice (
    Q      ,
    CLK    ,
    D      ,
    RESET_B
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;

    wire buf_Q;
    wire RESET;

    not                         not0 (RESET , RESET_B      );
    buf                         buf1 (RESET , D            );
    sky130_fd_sc_hd__udp_dff$PR dff0 (buf_Q , D, CLK, RESET);
    buf                         buf0 (Q     , buf_Q        );
endmodule

module case_reset_twice (
    Q      ,
    CLK    ,
    D      ,
    RESET_B,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
);
    output Q      ;
    input  CLK    ;
    input  D      ;
    input  RESET_B;
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;

    wire buf_Q;
    wire RESET;

    not                                 not0 (RESET , RESET_B                    );
    buf                                 buf1 (RESET , D                          );
    sky130_fd_sc_hd__udp_dff$PR_pp$PG$N dff0 (buf_Q , D, CLK, RESET, , VPWR, VGND);
    buf                                 buf0 (Q     , buf_Q                      );
endmodule
