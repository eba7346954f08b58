* nowra_cmfb1: dual difference pair holding x1 at vref1
.subckt nowra_cmfb1 vdd vss s1p s1n vref1 cm1 vbp

* tails
XM1 ta vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=10 ; 20 uA at the vbp density
XM2 tb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 nf=10 ; matches M1

* pairs, wells on their sources
XM3 dx s1p ta ta sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ; 0.5 uA/um keeps the tail in saturation at ss, cold
XM4 cm1 vref1 ta ta sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ; matches M3
XM5 dx s1n tb tb sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ; matches M3
XM6 cm1 vref1 tb tb sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=2 ; matches M3

* loads
XM7 cm1 cm1 vss vss sky130_fd_pr__nfet_01v8 W=14.65 L=8 nf=2 ; 20 uA, mirrors 1:2 to each cm1 sink
XM8 dx dx vss vss sky130_fd_pr__nfet_01v8 W=14.65 L=8 nf=2 ; balances M7
.ends nowra_cmfb1
