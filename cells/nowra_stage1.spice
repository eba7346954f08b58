* nowra_stage1: folded cascode with a PMOS input pair
.subckt nowra_stage1 vdd vss vgp vgn x1p x1n vbp vbpc vbn vbnc cm1

* tail and input pair
XM1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=800 L=1 nf=80 ; 160 uA at 0.2 uA/um, low Vdsat for headroom at ss, L=1 against CLM
XM2 fn vgp tail tail sky130_fd_pr__pfet_01v8_lvt W=500 L=0.5 nf=50 ; weak inversion, 250 um2 for flicker, well on the source
XM3 fp vgn tail tail sky130_fd_pr__pfet_01v8_lvt W=500 L=0.5 nf=50 ; matches M2

* sinks, fixed part on vbn
XM4 fp vbn vss vss sky130_fd_pr__nfet_01v8 W=88 L=8 nf=8 ; 120 uA, 704 um2, and L=8 lowers its gm, so its flicker stays near the pair's
XM5 fn vbn vss vss sky130_fd_pr__nfet_01v8 W=88 L=8 nf=8 ; matches M4

* sinks, part driven by cm1
XM6 fp cm1 vss vss sky130_fd_pr__nfet_01v8 W=29.3 L=8 nf=4 ; 40 uA, 0 to 80 uA range, 234 um2 because it sits on the signal node too
XM7 fn cm1 vss vss sky130_fd_pr__nfet_01v8 W=29.3 L=8 nf=4 ; matches M6

* NMOS cascodes
XM8 x1p vbnc fp vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ; 80 uA at 2 uA/um, as the vbnc diode
XM9 x1n vbnc fn vss sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=4 ; matches M8

* PMOS loads and cascodes
XM10 pp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ; 80 uA at the vbp density
XM11 pn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=1 nf=40 ; matches M10
XM12 x1p vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ; 1 uA/um, as the vbpc diode
XM13 x1n vbpc pn vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=8 ; matches M12
.ends nowra_stage1
