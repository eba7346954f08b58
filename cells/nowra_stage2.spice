* nowra_stage2: class-AB output stage with Miller compensation
.subckt nowra_stage2 vdd vss x1p x1n outp outn cm2 vbp

* output NMOS, set by x1 at vref1
XM1 outp x1p vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ; 150 uA, 15 times the vref1 replica, wide for a low Vdsat at full swing
XM2 outn x1n vss vss sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12 ; matches M1

* mirror from the opposite x1
XM3 dp x1n vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ; 1/5 of M1, 30 uA
XM4 dn x1p vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 ; matches M3
XM5 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ; mirror diode, 2 um fingers like M7
XM6 dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8 ; matches M5
XM7 outp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=30 ; 3.75 times M5, so injection sits mid-range with the keeper and CLM
XM8 outn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=30 ; matches M7

* common-mode injection
XM9 outp cm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ; about 15 uA nominal, 30 uA (20% of the stage) at most
XM10 outn cm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ; matches M9

* output keepers: 10 uA pull-down so the outputs cannot rest at vdd with the input pair off
XM11 kb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=5 ; 10 uA at the vbp density
XM12 kb kb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; keeper reference
XM13 outp kb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; 10 uA, a third of the largest injection
XM14 outn kb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; matches M13

* Miller compensation
XC1a outp zp sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; 4.4 pF with C1b-d sets GBW with the input pair gm, four units as the MIM generator stops at 30 um
XC1b outp zp sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C1
XC1c outp zp sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C1
XC1d outp zp sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C1
XC2a outn zn sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; matches C1
XC2b outn zn sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C2
XC2c outn zn sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C2
XC2d outn zn sky130_fd_pr__cap_mim_m3_1 W=23.5 L=23.5 ; unit of C2
XR1 zp x1p vss sky130_fd_pr__res_high_po W=2.85 L=4 ; about 500 ohm, zero near the output pole
XR2 zn x1n vss sky130_fd_pr__res_high_po W=2.85 L=4 ; matches R1
.ends nowra_stage2
