nowra-integrator openloop bench: op-amp differential gain at 1 Hz and tail headroom
.include ../spice/nowra_ota.spice
.include ../build/lvs/cells/nowra_bias.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive acd=1
xbias vdd 0 ibias vbp vbpc vbn vbnc vref1 vcm nowra_bias
xota vdd 0 vgp vgn x1p x1n x1p x1n outp outn outp outn vbp vbpc vbn vbnc vref1 vcm
+ 0 0 vdd vdd nowra_ota
xhold inp inn outp outn vgp vgn nowra_openloop_hold
xload outp outn 0 nowra_load

* replicas of each tail beside the circuit, biased from its own nets, for Vdsat
egate rg 0 vbp 0 1
etailst rst 0 xota.xstage1.tail 0 1
xrepst rst rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80
etaila rta 0 xota.xcmfb1.ta 0 1
xrepa rta rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40
etailb rtb 0 xota.xcmfb1.tb 0 1
xrepb rtb rg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40
egate2 rg2 0 xota.xcmfb2.nb 0 1
etail2 rt2 0 xota.xcmfb2.tail 0 1
xrep2 rt2 rg2 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3

.control
save vdd vgp vgn outp outn xota.xstage1.tail xota.xcmfb1.ta xota.xcmfb1.tb xota.xcmfb2.tail
+ @m.xrepst.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrepa.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrepb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrep2.msky130_fd_pr__nfet_01v8[vdsat]
op
let tail_stage1_mv = 1000*(v(vdd) - v(xota.xstage1.tail))
let tail_cmfb1a_mv = 1000*(v(vdd) - v(xota.xcmfb1.ta))
let tail_cmfb1b_mv = 1000*(v(vdd) - v(xota.xcmfb1.tb))
let tail_cmfb2_mv = 1000*v(xota.xcmfb2.tail)
echo "tail_stage1_mv = $&tail_stage1_mv"
echo "tail_cmfb1a_mv = $&tail_cmfb1a_mv"
echo "tail_cmfb1b_mv = $&tail_cmfb1b_mv"
echo "tail_cmfb2_mv = $&tail_cmfb2_mv"
let margin_stage1_mv = tail_stage1_mv - 1000*abs(@m.xrepst.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_cmfb1a_mv = tail_cmfb1a_mv - 1000*abs(@m.xrepa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_cmfb1b_mv = tail_cmfb1b_mv - 1000*abs(@m.xrepb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_cmfb2_mv = tail_cmfb2_mv - 1000*abs(@m.xrep2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_stage1_mv = $&margin_stage1_mv"
echo "margin_cmfb1a_mv = $&margin_cmfb1a_mv"
echo "margin_cmfb1b_mv = $&margin_cmfb1b_mv"
echo "margin_cmfb2_mv = $&margin_cmfb2_mv"

ac lin 1 1 1
let gain_db = db(abs((v(outp) - v(outn))/(v(vgp) - v(vgn))))
echo "gain_db = $&gain_db"
.endc
.end
