module sar_ctrl (clk,
    cmp,
    cmpo,
    done,
    en,
    pd,
    rst_n,
    test,
    top,
    trk,
    wake,
    dout,
    dp,
    tcode);
 input clk;
 input cmp;
 output cmpo;
 output done;
 output en;
 input pd;
 input rst_n;
 input test;
 output top;
 output trk;
 output wake;
 output [9:0] dout;
 output [9:0] dp;
 input [9:0] tcode;

 wire net1;
 wire net5;
 wire tie_lo;
 wire \dp_p[3] ;
 wire \dp_d[3] ;

 assign dout[1] = net5;
 sky130_fd_sc_hd__dfrtp_1 \dp_p[3]$_DFF_PN0_  (.D(\dp_d[3] ),
    .Q(\dp_p[3] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__xor2_1 _200_ (.A(\dp_p[3] ),
    .B(tcode[3]),
    .X(\dp_d[3] ));
 sky130_fd_sc_hd__nand2_1 _201_ (.A(test),
    .B(1'b1),
    .Y(net1));
 sky130_fd_sc_hd__buf_2 output5 (.A(net1),
    .X(net5));
 sky130_fd_sc_hd__conb_1 tie0 (.HI(),
    .LO(tie_lo));
 sky130_fd_sc_hd__buf_1 output9 (.A(tie_lo),
    .X(done));
 sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(cmp));
 sky130_fd_sc_hd__decap_4 FILLER_0_12 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_16 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_18 ();
endmodule
