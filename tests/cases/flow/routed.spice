* nowra_ctrl as routed, 11 cells from routed.v
* dropped: sky130_fd_sc_hd__fill_2 is physical-only and has no subcircuit in the kit's SPICE
.subckt nowra_ctrl vdd vss clk rst_n reset_req code_in3 code_in2 code_in1 code_in0 reset code3 code2 code1 code0
X_07_ rst_n reset_req vss vss vdd vdd _01_ sky130_fd_sc_hd__nand2_1
Xhold3 code_in2 vss vss vdd vdd net1 sky130_fd_sc_hd__dlygate4sd3_1
X_08_ net1 code_in0 _01_ vss vss vdd vdd net2 sky130_fd_sc_hd__mux2_1
Xcode_3___DFFE_PN0P_ clk net2 tie vss vss vdd vdd code3 sky130_fd_sc_hd__dfrtp_1
Xtie__1 vss vss vdd vdd tie open_tie__1_LO sky130_fd_sc_hd__conb_1
Xclkload0 clk vss vss vdd vdd open_clkload0_X sky130_fd_sc_hd__clkbuf_1
XTAP_1 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1
X_09_ code_in1 code_in3 vss vss vdd vdd reset sky130_fd_sc_hd__nand2_1
X_10_ vdd net2 vss vss vdd vdd code0 sky130_fd_sc_hd__nand2_1
X_11_ net2 net2 vss vss vdd vdd code1 sky130_fd_sc_hd__nand2_1
X_12_ net1 net2 vss vss vdd vdd code2 sky130_fd_sc_hd__nand2_1
.ends nowra_ctrl
