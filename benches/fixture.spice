* nowra-integrator testbench fixture: drive and load shared by every deck

* drive: bias current, inputs, code and reset
* vid is the differential input in V, applied as +-vid/2 about vdd/2 through 50 ohm per side,
* acd is the differential AC magnitude split the same way. Reset is high until treset
* (treset=0 leaves it open, a large treset keeps it closed). tramp > 0 ramps ibias from 0.
.subckt nowra_drive ibias inp inn code3 code2 code1 code0 reset
+ params: code=6 vid=0 acd=0 treset=0 tramp=0

* bias current, 10 Meg and 1 pF source
ibias 0 ibias pwl(0 {tramp > 0 ? 0 : 10u} {max(tramp, 1n)} 10u)
rbias 0 ibias 10meg
cbias 0 ibias 1p

* inputs at vdd/2
vinp sinp 0 dc {vdd/2 + vid/2} ac {acd/2}
vinn sinn 0 dc {vdd/2 - vid/2} ac {acd/2} 180
rinp sinp inp 50
rinn sinn inn 50

* code bits
vcode3 scode3 0 dc {vdd*floor(code/8)}
vcode2 scode2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 scode1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 scode0 0 dc {vdd*(code - 2*floor(code/2))}
rcode3 scode3 code3 1k
rcode2 scode2 code2 1k
rcode1 scode1 code1 1k
rcode0 scode0 code0 1k

* reset, 1 ns release edge
vreset sreset 0 pwl(0 {treset > 0 ? vdd : 0} {max(treset, 2n)} {treset > 0 ? vdd : 0} {max(treset, 2n) + 1n} 0)
rreset sreset reset 1k
.ends nowra_drive

* next-stage load, 2 pF of MIM per side
.subckt nowra_load outp outn vss
xcloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends nowra_load

* integrator with its DC point held by 1 GH across each side's bank, open above a few Hz
.subckt nowra_held vdd vss ibias inp inn outp outn code3 code2 code1 code0 reset vgp vgn
xcore vdd vss ibias inp inn code3 code2 code1 code0 reset
+ outp outn outp outn outp outn x1p x1n x1p x1n vgp vgn nowra_integrator_open
lholdp outp vgp 1g
lholdn outn vgn 1g
.ends nowra_held

* open-loop hold around the op-amp: DC through 1 GH from each output to its inverting
* input, AC through 1 uF. vshiftp and vshiftn (0 V unless altered) offset the held
* output level. The op-amp and bias stay at the deck's top level, because signoff maps
* probes into an extracted cell only there.
.subckt nowra_openloop_hold inp inn outp outn vgp vgn
vshiftp outp holdp dc 0
vshiftn outn holdn dc 0
lholdp holdp vgp 1g
lholdn holdn vgn 1g
ccoupp inp vgp 1u
ccoupn inn vgn 1u
.ends nowra_openloop_hold

* nowra_ctrl inputs, 1 ns edges: clk through 50 ohm, the static inputs through 1 kohm.
* rst_n rises at tpor and reset_req falls at trelease. The clock rises at (k + 1/2)/fclk,
* at least 45 ns clear of a trelease of 0.5, 1 or 1.5 us.
.subckt nowra_ctrl_drive clk rst_n reset_req code_in3 code_in2 code_in1 code_in0
+ params: code=6 fclk=6.144meg tpor=50n trelease=1u

vclk sclk 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk sclk clk 50

vrst_n srst_n 0 pwl(0 0 {tpor} 0 {tpor + 1n} {vdd})
rrst_n srst_n rst_n 1k
vreset_req sreset_req 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 1n} 0)
rreset_req sreset_req reset_req 1k

vcode_in3 scode_in3 0 dc {vdd*floor(code/8)}
vcode_in2 scode_in2 0 dc {vdd*(floor(code/4) - 2*floor(code/8))}
vcode_in1 scode_in1 0 dc {vdd*(floor(code/2) - 2*floor(code/4))}
vcode_in0 scode_in0 0 dc {vdd*(code - 2*floor(code/2))}
rcode_in3 scode_in3 code_in3 1k
rcode_in2 scode_in2 code_in2 1k
rcode_in1 scode_in1 code_in1 1k
rcode_in0 scode_in0 code_in0 1k
.ends nowra_ctrl_drive
