// routed netlist in the flow's own form
module nowra_ctrl (clk,
    reset,
    reset_req,
    rst_n,
    code,
    code_in);
 input clk;
 output reset;
 input reset_req;
 input rst_n;
 output [3:0] code;
 input [3:0] code_in;

 wire _01_;
 wire net1;
 wire net2;
 wire tie;

 sky130_fd_sc_hd__nand2_1 _07_ (.Y(_01_),
    .B(reset_req),
    .A(rst_n));
 /* a hold buffer on code_in[2] */
 sky130_fd_sc_hd__dlygate4sd3_1 hold3 (.A(code_in[2]),
    .X(net1));
 sky130_fd_sc_hd__mux2_1 _08_ (.S(_01_),
    .A1(code_in[0]),
    .A0(net1),
    .X(net2));
 sky130_fd_sc_hd__dfrtp_1 \code[3]$_DFFE_PN0P_  (.D(net2),
    .Q(code[3]),
    .RESET_B(tie),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \tie$_1  (.HI(tie));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clk),
    .X());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_12 ();
 sky130_fd_sc_hd__nand2_1 _09_ (.A(code_in[1]),
    .B(code_in[3]),
    .Y(reset));
 sky130_fd_sc_hd__nand2_1 _10_ (.A(1'b1),
    .B(net2),
    .Y(code[0]));
 sky130_fd_sc_hd__nand2_1 _11_ (.A(net2),
    .B(net2),
    .Y(code[1]));
 sky130_fd_sc_hd__nand2_1 _12_ (.A(net1),
    .B(net2),
    .Y(code[2]));
endmodule
