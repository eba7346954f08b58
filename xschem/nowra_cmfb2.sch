v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_cmfb2: output level sense, preamplifier and steering error amplifier} -1100 -560 0 0 0.6 0.6 {}
T {R1: about 200 kohm, light load on the output
C1: 0.2 pF bypass keeps the sense fast} -1080 -290 0 0 0.25 0.25 {}
T {matches R1 and C1} -1080 230 0 0 0.25 0.25 {}
T {weak inversion (gm/Id 22),
40 um2 against offset} -660 40 0 0 0.25 0.25 {}
T {matches M9} -60 40 0 0 0.25 0.25 {}
T {about 70 kohm, 0.78 V drop,
still room for the steering
pair at 1.62 V} -440 -350 0 0 0.25 0.25 {}
T {matches R3} -40 -290 0 0 0.25 0.25 {}
T {22 uA} -220 190 0 0 0.25 0.25 {}
T {pb rises with the output level} 360 -20 0 0 0.25 0.25 {}
T {matches M4} 760 -20 0 0 0.25 0.25 {}
T {balances M7} 360 -330 0 0 0.25 0.25 {}
T {about 15 uA, mirrors 1:1
to each injection PMOS} 770 -330 0 0 0.25 0.25 {}
T {33 uA, so at most
about 33 uA of injection} 560 220 0 0 0.25 0.25 {}
T {11 uA at the
vbp density} 1040 -210 0 0 0.25 0.25 {}
T {tail reference} 1060 190 0 0 0.25 0.25 {}
N -1100 -400 980 -400 {lab=vdd}
N -1100 320 1000 320 {lab=vss}
N -1100 -200 -940 -200 {lab=s2p}
N -940 -200 -720 -200 {lab=s2p}
N -940 -200 -940 -130 {lab=s2p}
N -720 -200 -720 -130 {lab=s2p}
N -940 -70 -940 0 {lab=sense}
N -940 0 -940 70 {lab=sense}
N -720 -70 -720 0 {lab=sense}
N -720 0 -720 70 {lab=sense}
N -940 0 -720 0 {lab=sense}
N -720 0 -520 0 {lab=sense}
N -1100 200 -940 200 {lab=s2n}
N -940 200 -720 200 {lab=s2n}
N -940 130 -940 200 {lab=s2n}
N -720 130 -720 200 {lab=s2n}
N -960 -100 -1000 -100 {lab=vss}
N -960 100 -1000 100 {lab=vss}
N -480 -400 -480 -230 {lab=vdd}
N -500 -200 -540 -200 {lab=vss}
N -480 -170 -480 -60 {lab=pa}
N -480 -60 -480 -30 {lab=pa}
N -480 -60 -400 -60 {lab=pa}
N -480 0 -380 0 {lab=vss}
N -480 30 -480 80 {lab=ptail}
N -480 80 -300 80 {lab=ptail}
N -300 80 -120 80 {lab=ptail}
N -120 30 -120 80 {lab=ptail}
N -120 -400 -120 -230 {lab=vdd}
N -100 -200 -60 -200 {lab=vss}
N -120 -170 -120 -60 {lab=pb}
N -120 -60 -120 -30 {lab=pb}
N -120 -60 280 -60 {lab=pb}
N -120 0 -220 0 {lab=vss}
N -80 0 -20 0 {lab=vcm}
N -300 80 -300 170 {lab=ptail}
N -340 200 -380 200 {lab=nb}
N -300 230 -300 320 {lab=vss}
N -300 200 -280 200 {lab=vss}
N -280 200 -280 320 {lab=vss}
N 320 -400 320 -270 {lab=vdd}
N 320 -240 340 -240 {lab=vdd}
N 340 -240 340 -400 {lab=vdd}
N 320 -210 320 -150 {lab=da}
N 320 -150 320 -90 {lab=da}
N 280 -240 240 -240 {lab=da}
N 240 -240 240 -150 {lab=da}
N 240 -150 320 -150 {lab=da}
N 320 -60 420 -60 {lab=vss}
N 680 -400 680 -270 {lab=vdd}
N 680 -240 660 -240 {lab=vdd}
N 660 -240 660 -400 {lab=vdd}
N 680 -210 680 -150 {lab=cm2}
N 680 -150 680 -90 {lab=cm2}
N 720 -240 760 -240 {lab=cm2}
N 760 -240 760 -150 {lab=cm2}
N 760 -150 680 -150 {lab=cm2}
N 760 -150 840 -150 {lab=cm2}
N 680 -60 580 -60 {lab=vss}
N 720 -60 760 -60 {lab=pa}
N 320 -30 320 80 {lab=tail}
N 320 80 500 80 {lab=tail}
N 500 80 680 80 {lab=tail}
N 680 -30 680 80 {lab=tail}
N 500 80 500 170 {lab=tail}
N 500 230 500 320 {lab=vss}
N 500 200 480 200 {lab=vss}
N 480 200 480 320 {lab=vss}
N 540 200 900 200 {lab=nb}
N 900 200 940 200 {lab=nb}
N 900 200 900 120 {lab=nb}
N 900 120 980 120 {lab=nb}
N 980 -400 980 -270 {lab=vdd}
N 980 -240 960 -240 {lab=vdd}
N 960 -240 960 -400 {lab=vdd}
N 1020 -240 1250 -240 {lab=vbp}
N 980 -210 980 120 {lab=nb}
N 980 120 980 170 {lab=nb}
N 980 230 980 320 {lab=vss}
N 980 200 1000 200 {lab=vss}
N 1000 200 1000 320 {lab=vss}
C {devices/iopin.sym} -1100 -400 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -1100 320 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -1100 -200 0 1 {name=p3 lab=s2p sim_pinnumber=3}
C {devices/iopin.sym} -1100 200 0 1 {name=p4 lab=s2n sim_pinnumber=4}
C {devices/iopin.sym} -20 0 0 0 {name=p5 lab=vcm sim_pinnumber=5}
C {devices/iopin.sym} 840 -150 0 0 {name=p6 lab=cm2 sim_pinnumber=6}
C {devices/iopin.sym} 1250 -240 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/lab_pin.sym} -1000 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1000 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 0 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -60 0 1 {name=l9 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l10 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} -380 200 0 0 {name=l11 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} -620 0 0 0 {name=l12 sig_type=std_logic lab=sense}
C {devices/lab_wire.sym} 100 -60 0 0 {name=l13 sig_type=std_logic lab=pb}
C {devices/lab_wire.sym} -210 80 0 0 {name=l14 sig_type=std_logic lab=ptail}
C {devices/lab_wire.sym} 410 80 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 280 -150 0 1 {name=l16 sig_type=std_logic lab=da}
C {devices/lab_wire.sym} 720 200 0 0 {name=l17 sig_type=std_logic lab=nb}
C {sky130_fd_pr/res_high_po.sym} -940 -100 2 1 {name=XR1
W=0.69
L=420
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po.sym} -940 100 0 0 {name=XR2
W=0.69
L=420
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -720 -100 0 0 {name=XC1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} -720 100 2 0 {name=XC2
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -240 0 1 {name=XM1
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
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=XM2
W=4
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
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 1 {name=XM3
W=12
L=1
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} -320 200 0 0 {name=XM8
W=8
L=1
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 0 0 0 {name=XM9
W=40
L=1
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 1 {name=XM10
W=40
L=1
nf=4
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
C {sky130_fd_pr/res_high_po.sym} -480 -200 2 1 {name=XR3
W=0.69
L=150
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po.sym} -120 -200 2 0 {name=XR4
W=0.69
L=150
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=XM4
W=20
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 1 {name=XM5
W=20
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -240 0 0 {name=XM6
W=8
L=0.5
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -240 0 1 {name=XM7
W=8
L=0.5
nf=2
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
