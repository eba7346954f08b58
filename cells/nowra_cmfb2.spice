* nowra_cmfb2: output level sense and error amplifier
.subckt nowra_cmfb2 vdd vss s2p s2n vcm cm2 vbp

* averaging with bypass
XR1 s2p sense vss sky130_fd_pr__res_high_po W=0.69 L=420 ; about 200 kohm, light load on the output
XR2 s2n sense vss sky130_fd_pr__res_high_po W=0.69 L=420 ; matches R1
XC1 s2p sense sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; 0.2 pF bypass keeps the sense fast
XC2 s2n sense sky130_fd_pr__cap_mim_m3_1 W=10 L=10 ; matches C1

* tail bias from vbp
XM1 nb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=5 ; 10 uA at the vbp density
XM2 nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ; tail reference
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8 W=12 L=1 nf=3 ; 30 uA, so at most 30 uA of injection

* error amplifier
XM4 da sense tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ; compares at vdd/2
XM5 cm2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=2 ; matches M4
XM6 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ; balances M7
XM7 cm2 cm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ; 15 uA, mirrors 1:1 to each injection PMOS
.ends nowra_cmfb2
