v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_bias: cascode bias lines, vref1 replica and vcm divider} -1200 -780 0 0 0.6 0.6 {}
T {input diode and vbn filter} -1200 -650 0 0 0.35 0.35 {}
T {vbp} -540 -650 0 0 0.35 0.35 {}
T {vbpc} -140 -650 0 0 0.35 0.35 {}
T {vbnc} 260 -650 0 0 0.35 0.35 {}
T {vref1 replica} 660 -650 0 0 0.35 0.35 {}
T {vcm divider} 960 -650 0 0 0.35 0.35 {}
T {about 50 kohm, with C1
filters bias noise
above 3 MHz} -1270 -150 0 0 0.25 0.25 {}
T {C1: 0.46 pF vbn filter
Cw2: wire load} -1270 460 0 0 0.25 0.25 {}
T {holds M1 at the
sinks' Vds, stage-1
cascode density} -785 110 0 0 0.25 0.25 {}
T {10 uA at the
stage-1 sink density
and length} -785 260 0 0 0.25 0.25 {}
T {wire load} -620 -60 0 0 0.25 0.25 {}
T {0.2 uA/um, the density
of every vbp source, 800 um2
since its threshold moves
every vbp current} -400 -510 0 0 0.25 0.25 {}
T {cascode as M1c} -400 120 0 0 0.25 0.25 {}
T {16 copies of M1, 160 uA,
so the vbp reference matches well} -400 270 0 0 0.25 0.25 {}
T {half the vbp density, so
vbpc sits about 20 mV higher
for M7 at ss -20 C} -20 -500 0 0 0.25 0.25 {}
T {stage-1 PMOS cascode
density, 0.5 uA/um, well
on the source as theirs} -20 -360 0 0 0.25 0.25 {}
T {wire load} -240 -280 0 0 0.25 0.25 {}
T {half a copy of M1, without a cascode,
so vbpc and vbnc need only vbn and
the bias starts by itself. 5 uA keeps
its Vdsat under vbpc at ss -20 C} 0 250 0 0 0.25 0.25 {}
T {10 uA from the M3r diode at
twice its width, since vbp
itself needs vbnc} 380 -500 0 0 0.25 0.25 {}
T {0.38 V at 10.7 uA. The cascodes'
body effect takes about 50 mV of it,
so the sinks' drains sit near 0.33 V} 380 100 0 0 0.25 0.25 {}
T {stage-1 cascode
density, 2 uA/um} 400 270 0 0 0.25 0.25 {}
T {wire load} 120 360 0 0 0.25 0.25 {}
T {100 uA from vbp} 780 -490 0 0 0.25 0.25 {}
T {cascode at the stage-1
cascode density, well on
the source, so M8 matches M3} 780 -350 0 0 0.25 0.25 {}
T {2/3 of the output NMOS
at L=1 and 5 um fingers,
40 um2 against
threshold mismatch} 780 200 0 0 0.25 0.25 {}
T {about 90 kohm,
10 uA in the divider} 1040 -120 0 0 0.25 0.25 {}
T {matches R4} 1040 200 0 0 0.25 0.25 {}
T {1.8 pF, divider
pole near 2 MHz} 1200 210 0 0 0.25 0.25 {}
N -1280 -560 1000 -560 {lab=vdd}
N -1280 440 1160 440 {lab=vss}
N -1280 -180 -1040 -180 {lab=ibias}
N -1040 -180 -880 -180 {lab=ibias}
N -1040 -180 -1040 -70 {lab=ibias}
N -880 -180 -880 130 {lab=ibias}
N -1060 -40 -1100 -40 {lab=vss}
N -1040 -10 -1040 300 {lab=vbn}
N -1280 300 -1180 300 {lab=vbn}
N -1180 300 -1040 300 {lab=vbn}
N -1040 300 -920 300 {lab=vbn}
N -1180 300 -1180 340 {lab=vbn}
N -1040 300 -1040 340 {lab=vbn}
N -1180 400 -1180 440 {lab=vss}
N -1040 400 -1040 440 {lab=vss}
N -920 160 -940 160 {lab=vbnc}
N -880 190 -880 270 {lab=a1}
N -880 330 -880 440 {lab=vss}
N -880 160 -860 160 {lab=vss}
N -860 160 -860 300 {lab=vss}
N -880 300 -860 300 {lab=vss}
N -860 300 -860 440 {lab=vss}
N -480 -560 -480 -470 {lab=vdd}
N -480 -440 -460 -440 {lab=vdd}
N -460 -440 -460 -560 {lab=vdd}
N -520 -440 -540 -440 {lab=vbp}
N -540 -440 -540 -380 {lab=vbp}
N -540 -380 -480 -380 {lab=vbp}
N -480 -410 -480 -380 {lab=vbp}
N -480 -380 -480 -180 {lab=vbp}
N -480 -180 -480 130 {lab=vbp}
N -640 -180 -480 -180 {lab=vbp}
N -480 -180 -400 -180 {lab=vbp}
N -640 -180 -640 -130 {lab=vbp}
N -640 -70 -640 440 {lab=vss}
N -520 160 -540 160 {lab=vbnc}
N -480 190 -480 270 {lab=a2}
N -520 300 -540 300 {lab=vbn}
N -480 330 -480 440 {lab=vss}
N -480 160 -460 160 {lab=vss}
N -460 160 -460 300 {lab=vss}
N -480 300 -460 300 {lab=vss}
N -460 300 -460 440 {lab=vss}
N -80 -560 -80 -470 {lab=vdd}
N -80 -440 -60 -440 {lab=vdd}
N -60 -440 -60 -560 {lab=vdd}
N -120 -440 -140 -440 {lab=pbc}
N -140 -440 -140 -380 {lab=pbc}
N -260 -380 -140 -380 {lab=pbc}
N -140 -380 -80 -380 {lab=pbc}
N -80 -410 -80 -380 {lab=pbc}
N -80 -380 -80 -350 {lab=pbc}
N -80 -350 -80 -330 {lab=pbc}
N -260 -380 -260 -350 {lab=pbc}
N -260 -290 -260 440 {lab=vss}
N -80 -300 -60 -300 {lab=pbc}
N -60 -300 -60 -350 {lab=pbc}
N -60 -350 -80 -350 {lab=pbc}
N -120 -300 -140 -300 {lab=vbpc}
N -140 -300 -140 -240 {lab=vbpc}
N -140 -240 -80 -240 {lab=vbpc}
N -80 -270 -80 -240 {lab=vbpc}
N -80 -240 -80 -180 {lab=vbpc}
N -80 -180 -80 270 {lab=vbpc}
N -80 -180 120 -180 {lab=vbpc}
N 120 -180 120 -120 {lab=vbpc}
N -120 300 -140 300 {lab=vbn}
N -80 330 -80 440 {lab=vss}
N -80 300 -60 300 {lab=vss}
N -60 300 -60 440 {lab=vss}
N 320 -560 320 -470 {lab=vdd}
N 320 -440 340 -440 {lab=vdd}
N 340 -440 340 -560 {lab=vdd}
N 280 -440 240 -440 {lab=pbc}
N 320 -410 320 -180 {lab=vbnc}
N 320 -180 320 130 {lab=vbnc}
N 320 -180 420 -180 {lab=vbnc}
N 340 160 340 300 {lab=vss}
N 320 190 320 240 {lab=nbc}
N 320 240 320 270 {lab=nbc}
N 280 300 260 300 {lab=nbc}
N 260 300 260 240 {lab=nbc}
N 260 240 320 240 {lab=nbc}
N 200 240 260 240 {lab=nbc}
N 200 240 200 270 {lab=nbc}
N 200 330 200 440 {lab=vss}
N 320 330 320 440 {lab=vss}
N 320 300 340 300 {lab=vss}
N 340 300 340 440 {lab=vss}
N 720 -560 720 -470 {lab=vdd}
N 720 -440 740 -440 {lab=vdd}
N 740 -440 740 -560 {lab=vdd}
N 680 -440 640 -440 {lab=vbp}
N 720 -410 720 -370 {lab=a8}
N 720 -370 720 -330 {lab=a8}
N 720 -300 740 -300 {lab=a8}
N 740 -300 740 -370 {lab=a8}
N 740 -370 720 -370 {lab=a8}
N 680 -300 640 -300 {lab=vbpc}
N 720 -270 720 -180 {lab=vref1}
N 720 -180 720 240 {lab=vref1}
N 720 -180 820 -180 {lab=vref1}
N 680 300 660 300 {lab=vref1}
N 660 300 660 240 {lab=vref1}
N 660 240 720 240 {lab=vref1}
N 720 240 720 270 {lab=vref1}
N 720 330 720 440 {lab=vss}
N 720 300 740 300 {lab=vss}
N 740 300 740 440 {lab=vss}
N 1000 -560 1000 -90 {lab=vdd}
N 1000 -30 1000 60 {lab=vcm}
N 1000 60 1000 130 {lab=vcm}
N 1000 60 1160 60 {lab=vcm}
N 1160 60 1300 60 {lab=vcm}
N 1160 60 1160 130 {lab=vcm}
N 1000 190 1000 440 {lab=vss}
N 1160 190 1160 440 {lab=vss}
N 980 -60 960 -60 {lab=vss}
N 960 -60 960 160 {lab=vss}
N 980 160 960 160 {lab=vss}
N 960 160 960 440 {lab=vss}
C {devices/iopin.sym} -1280 -560 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -1280 440 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -1280 -180 0 1 {name=p3 lab=ibias sim_pinnumber=3}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=vbp sim_pinnumber=4}
C {devices/iopin.sym} 120 -120 0 0 {name=p5 lab=vbpc sim_pinnumber=5}
C {devices/iopin.sym} -1280 300 0 1 {name=p6 lab=vbn sim_pinnumber=6}
C {devices/iopin.sym} 420 -180 0 0 {name=p7 lab=vbnc sim_pinnumber=7}
C {devices/iopin.sym} 820 -180 0 0 {name=p8 lab=vref1 sim_pinnumber=8}
C {devices/iopin.sym} 1300 60 0 0 {name=p9 lab=vcm sim_pinnumber=9}
C {devices/lab_pin.sym} -1100 -40 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -940 160 0 0 {name=l2 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -540 160 0 0 {name=l3 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -540 300 0 0 {name=l4 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -140 300 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 240 -440 0 0 {name=l7 sig_type=std_logic lab=pbc}
C {devices/lab_pin.sym} 640 -440 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l9 sig_type=std_logic lab=vbpc}
C {devices/lab_wire.sym} -880 230 1 0 {name=l10 sig_type=std_logic lab=a1}
C {devices/lab_wire.sym} -480 230 1 0 {name=l11 sig_type=std_logic lab=a2}
C {devices/lab_wire.sym} -200 -380 0 0 {name=l12 sig_type=std_logic lab=pbc}
C {devices/lab_wire.sym} 230 240 0 0 {name=l15 sig_type=std_logic lab=nbc}
C {devices/lab_wire.sym} 720 -370 1 0 {name=l16 sig_type=std_logic lab=a8}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=XM1
W=10
L=5.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 160 0 0 {name=XM1c
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/res_high_po.sym} -1040 -40 2 1 {name=XR1
W=0.69
L=100
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1040 370 0 0 {name=XC1
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=""}
C {devices/capa.sym} -1180 370 0 0 {name=Cw2 m=1 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=XM2
W=160
L=5.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 160 0 0 {name=XM2c
W=80
L=0.5
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -440 0 0 {name=XM3
W=800
L=1
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {devices/capa.sym} -640 -100 0 0 {name=Cw1 m=1 value=20f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -440 0 0 {name=XM3r
W=50
L=1
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {devices/capa.sym} -260 -320 0 0 {name=Cw4 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=XM6
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=XM7
W=5
L=5.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=XM4
W=100
L=1
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/res_high_po.sym} 320 160 2 0 {name=XR2
W=1.41
L=155
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=XM5
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=""}
C {devices/capa.sym} 200 300 0 0 {name=Cw3 m=1 value=5f}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -440 0 0 {name=XM8
W=500
L=1
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=XM8c
W=200
L=1
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=XM9
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/res_high_po.sym} 1000 -60 2 1 {name=XR4
W=0.69
L=180
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 160 2 1 {name=XR5
W=0.69
L=180
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 160 0 0 {name=XC2
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=""}
