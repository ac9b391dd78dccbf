module small_top (flag,
    clk,
    data,
    word);
 output flag;
 input clk;
 input [1:0] data;
 output [1:0] word;

 wire _0_;
 wire \held.bit[0] ;
 wire high;

 sky130_fd_sc_hd__inv_1 _1_ (.A(data[1]),
    .Y(_0_));
 sky130_fd_sc_hd__dfrtp_1 \held.bit[0]$_DFF_PN0_  (.D(data[0]),
    .Q(\held.bit[0] ),
    .RESET_B(high),
    .CLK(clk));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(_0_),
    .B(\held.bit[0] ),
    .Y(word[1]));
 sky130_fd_sc_hd__conb_1 tie (.HI(high));
 sky130_fd_sc_hd__inv_1 _3_ (.A(\held.bit[0] ),
    .Y(word[0]));
 sky130_fd_sc_hd__fill_1 FILLER_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__decap_3 DECAP_0 ();
 assign flag = _0_;
endmodule
