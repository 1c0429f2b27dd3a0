// ==============================================================================
// routed_small.v : small routed netlist with fill, tap and decap cells
// ==============================================================================

module small (b,
    a,
    clk,
    q,
    y);
 input b;
 input a;
 input clk;
 output [1:0] q;
 output y;

 wire n1;
 wire \held[0] ;
 wire tie_lo;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(a),
    .B(b),
    .Y(n1));
 sky130_fd_sc_hd__dfxtp_1 \held[0]$_DFF_P_  (.CLK(clk),
    .D(n1),
    .Q(\held[0] ));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\held[0] ),
    .Y(y));
 sky130_fd_sc_hd__buf_1 _3_ (.A(n1),
    .X(q[0]));
 sky130_fd_sc_hd__buf_1 _4_ (.A(tie_lo),
    .X(q[1]));
 sky130_fd_sc_hd__conb_1 TIE_1 (.LO(tie_lo));
 sky130_fd_sc_hd__decap_3 DECAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
