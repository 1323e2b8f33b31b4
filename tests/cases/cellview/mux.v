// Made-up scan and enable flip-flop models for the cell view reader tests.
`timescale 1ns / 1ps

module case_scan (
    Q    ,
    CLK  ,
    D    ,
    SCD  ,
    SCE  
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  SCD  ;
    input  SCE  ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1 mux0 (mux_out, D, SCD, SCE);
    sky130_fd_sc_hd__udp_dff$P    dff0 (buf_Q  , mux_out, CLK);
    buf                           buf0 (Q      , buf_Q        );
endmodule

module case_scan (
    Q    ,
    CLK  ,
    D    ,
    SCD  ,
    SCE  ,
    VPWR ,
    VGND ,
    VPB  ,
    VNB  
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  SCD  ;
    input  SCE  ;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1       mux0 (mux_out, D, SCD, SCE           );
    sky130_fd_sc_hd__udp_dff$P_pp$PG$N  dff0 (buf_Q  , mux_out, CLK, , VPWR, VGND);
    buf                                 buf0 (Q      , buf_Q                   );
endmodule

module case_enable (
    Q    ,
    CLK  ,
    D    ,
    DE   
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  DE   ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1 mux0 (mux_out, buf_Q, D, DE);
    sky130_fd_sc_hd__udp_dff$P    dff0 (buf_Q  , mux_out, CLK);
    buf                           buf0 (Q      , buf_Q        );
endmodule

module case_enable (
    Q    ,
    CLK  ,
    D    ,
    DE   ,
    VPWR ,
    VGND ,
    VPB  ,
    VNB  
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  DE   ;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1       mux0 (mux_out, buf_Q, D, DE           );
    sky130_fd_sc_hd__udp_dff$P_pp$PG$N  dff0 (buf_Q  , mux_out, CLK, , VPWR, VGND);
    buf                                 buf0 (Q      , buf_Q                   );
endmodule

module case_mux_short (
    Q    ,
    CLK  ,
    D    ,
    SCD  ,
    SCE  
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  SCD  ;
    input  SCE  ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1 mux0 (mux_out, D, SCD);
    sky130_fd_sc_hd__udp_dff$P    dff0 (buf_Q  , mux_out, CLK);
    buf                           buf0 (Q      , buf_Q        );
endmodule

module case_mux_short (
    Q    ,
    CLK  ,
    D    ,
    SCD  ,
    SCE  ,
    VPWR ,
    VGND ,
    VPB  ,
    VNB  
);
    output Q    ;
    input  CLK  ;
    input  D    ;
    input  SCD  ;
    input  SCE  ;
    input  VPWR ;
    input  VGND ;
    input  VPB  ;
    input  VNB  ;

    wire buf_Q  ;
    wire mux_out;

    sky130_fd_sc_hd__udp_mux_2to1       mux0 (mux_out, D, SCD                );
    sky130_fd_sc_hd__udp_dff$P_pp$PG$N  dff0 (buf_Q  , mux_out, CLK, , VPWR, VGND);
    buf                                 buf0 (Q      , buf_Q                   );
endmodule
