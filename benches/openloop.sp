nowra-integrator openloop bench: op-amp differential gain at 1 Hz and first-stage headroom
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

* Replicas beside the circuit for Vdsat, on copies of the core's own nets. Their sizes
* must follow the schematics. This bench runs no mismatch samples, so a replica sits at
* the operating point of the device it copies.

* copies of the nets
ecopy_vbp vbp_copy 0 vbp 0 1
ecopy_vbpc vbpc_copy 0 vbpc 0 1
ecopy_vbn vbn_copy 0 vbn 0 1
ecopy_vbnc vbnc_copy 0 vbnc 0 1
ecopy_vref1 vref1_copy 0 vref1 0 1
ecopy_x1p x1p_copy 0 x1p 0 1
ecopy_x1n x1n_copy 0 x1n 0 1
ecopy_cm1 cm1_copy 0 xota.cm1 0 1
ecopy_tail tail_copy 0 xota.xstage1.tail 0 1
ecopy_fp fp_copy 0 xota.xstage1.fp 0 1
ecopy_fn fn_copy 0 xota.xstage1.fn 0 1
ecopy_pp pp_copy 0 xota.xstage1.pp 0 1
ecopy_pn pn_copy 0 xota.xstage1.pn 0 1
ecopy_ta ta_copy 0 xota.xcmfb1.ta 0 1
ecopy_tb tb_copy 0 xota.xcmfb1.tb 0 1
ecopy_dx dx_copy 0 xota.xcmfb1.dx 0 1
ecopy_a7 a7_copy 0 xota.xcmfb1.a7 0 1
ecopy_a8 a8_copy 0 xota.xcmfb1.a8 0 1

* first stage
xstage1_m1 tail_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80
xstage1_m4 fp_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 W=80 L=5.5 nf=8
xstage1_m5 fn_copy vbn_copy 0 0 sky130_fd_pr__nfet_01v8 W=80 L=5.5 nf=8
xstage1_m6 fp_copy cm1_copy 0 0 sky130_fd_pr__nfet_01v8_lvt W=42.6 L=3 nf=4
xstage1_m7 fn_copy cm1_copy 0 0 sky130_fd_pr__nfet_01v8_lvt W=42.6 L=3 nf=4
xstage1_m8 x1p_copy vbnc_copy fp_copy 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4
xstage1_m9 x1n_copy vbnc_copy fn_copy 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4
xstage1_m10 pp_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40
xstage1_m11 pn_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40
xstage1_m12 x1p_copy vbpc_copy pp_copy pp_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16
xstage1_m13 x1n_copy vbpc_copy pn_copy pn_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16

* first-stage common-mode loop, its sense inputs on x1p and x1n as in this bench
xcmfb1_m1 ta_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=20
xcmfb1_m2 tb_copy vbp_copy vdd vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=1 nf=20
xcmfb1_m3 dx_copy x1p_copy ta_copy ta_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16
xcmfb1_m4 cm1_copy vref1_copy ta_copy ta_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16
xcmfb1_m5 dx_copy x1n_copy tb_copy tb_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16
xcmfb1_m6 cm1_copy vref1_copy tb_copy tb_copy sky130_fd_pr__pfet_01v8_lvt W=160 L=1 nf=16
xcmfb1_m7 a7_copy cm1_copy 0 0 sky130_fd_pr__nfet_01v8_lvt W=22 L=3 nf=2
xcmfb1_m8 a8_copy dx_copy 0 0 sky130_fd_pr__nfet_01v8_lvt W=22 L=3 nf=2
xcmfb1_m7c cm1_copy vbnc_copy a7_copy 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2
xcmfb1_m8c dx_copy vbnc_copy a8_copy 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2

* second-stage loop tail
egate2 rg2 0 xota.xcmfb2.nb 0 1
etail2 rt2 0 xota.xcmfb2.tail 0 1
xrep2 rt2 rg2 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3

.control
save vdd vgp vgn outp outn x1p x1n xota.cm1 xota.xstage1.tail xota.xstage1.fp xota.xstage1.fn
+ xota.xstage1.pp xota.xstage1.pn xota.xcmfb1.ta xota.xcmfb1.tb xota.xcmfb1.dx
+ xota.xcmfb1.a7 xota.xcmfb1.a8 xota.xcmfb2.tail @m.xrep2.msky130_fd_pr__nfet_01v8[vdsat]
op
let tail_cmfb2_mv = 1000*v(xota.xcmfb2.tail)
echo "tail_cmfb2_mv = $&tail_cmfb2_mv"
let margin_cmfb2_mv = tail_cmfb2_mv - 1000*abs(@m.xrep2.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_cmfb2_mv = $&margin_cmfb2_mv"

* Vds - Vdsat of each device in mV, drain to source for NMOS and source to drain for PMOS
let stage1_m1 = v(vdd) - v(xota.xstage1.tail) - abs(@m.xstage1_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stage1_m4 = v(xota.xstage1.fp) - abs(@m.xstage1_m4.msky130_fd_pr__nfet_01v8[vdsat])
let stage1_m5 = v(xota.xstage1.fn) - abs(@m.xstage1_m5.msky130_fd_pr__nfet_01v8[vdsat])
let stage1_m6 = v(xota.xstage1.fp) - abs(@m.xstage1_m6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let stage1_m7 = v(xota.xstage1.fn) - abs(@m.xstage1_m7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let stage1_m8 = v(x1p) - v(xota.xstage1.fp) - abs(@m.xstage1_m8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let stage1_m9 = v(x1n) - v(xota.xstage1.fn) - abs(@m.xstage1_m9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let stage1_m10 = v(vdd) - v(xota.xstage1.pp) - abs(@m.xstage1_m10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stage1_m11 = v(vdd) - v(xota.xstage1.pn) - abs(@m.xstage1_m11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stage1_m12 = v(xota.xstage1.pp) - v(x1p) - abs(@m.xstage1_m12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stage1_m13 = v(xota.xstage1.pn) - v(x1n) - abs(@m.xstage1_m13.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m1 = v(vdd) - v(xota.xcmfb1.ta) - abs(@m.xcmfb1_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m2 = v(vdd) - v(xota.xcmfb1.tb) - abs(@m.xcmfb1_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m3 = v(xota.xcmfb1.ta) - v(xota.xcmfb1.dx) - abs(@m.xcmfb1_m3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m4 = v(xota.xcmfb1.ta) - v(xota.cm1) - abs(@m.xcmfb1_m4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m5 = v(xota.xcmfb1.tb) - v(xota.xcmfb1.dx) - abs(@m.xcmfb1_m5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m6 = v(xota.xcmfb1.tb) - v(xota.cm1) - abs(@m.xcmfb1_m6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cmfb1_m7 = v(xota.xcmfb1.a7) - abs(@m.xcmfb1_m7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cmfb1_m8 = v(xota.xcmfb1.a8) - abs(@m.xcmfb1_m8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cmfb1_m7c = v(xota.cm1) - v(xota.xcmfb1.a7) - abs(@m.xcmfb1_m7c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cmfb1_m8c = v(xota.xcmfb1.dx) - v(xota.xcmfb1.a8) - abs(@m.xcmfb1_m8c.msky130_fd_pr__nfet_01v8_lvt[vdsat])

* smallest margin
let headroom_mv = 1000*stage1_m1
foreach device stage1_m1 stage1_m4 stage1_m5 stage1_m6 stage1_m7 stage1_m8 stage1_m9
+ stage1_m10 stage1_m11 stage1_m12 stage1_m13 cmfb1_m1 cmfb1_m2 cmfb1_m3 cmfb1_m4 cmfb1_m5
+ cmfb1_m6 cmfb1_m7 cmfb1_m8 cmfb1_m7c cmfb1_m8c
  let margin = 1000*$device
  echo "headroom of $device: $&margin mV"
  if margin < headroom_mv
    let headroom_mv = margin
  end
end
echo "headroom_mv = $&headroom_mv"

ac lin 1 1 1
let gain_db = db(abs((v(outp) - v(outn))/(v(vgp) - v(vgn))))
echo "gain_db = $&gain_db"
.endc
.end
