v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_cmfb1: dual difference pair holding x1 at vref1} -800 -560 0 0 0.6 0.6 {}
T {40 uA at the vbp density.
A small tail raises the pairs'
gm/Id, and with it the loop gain} -560 -350 0 0 0.25 0.25 {}
T {matches M1} 440 -350 0 0 0.25 0.25 {}
T {160 um2 for a 0.9 mV
threshold sigma, gm/Id
near 17} -760 -90 0 0 0.25 0.25 {}
T {matches M3} -410 -90 0 0 0.25 0.25 {}
T {matches M3} 220 -90 0 0 0.25 0.25 {}
T {matches M3} 520 -90 0 0 0.25 0.25 {}
T {holds M7 at the sinks' Vds} 60 70 0 0 0.25 0.25 {}
T {40 uA, mirrors 1:1.94 to each
cm1 sink at the same density,
so cm1 leaves the pairs room} 110 150 0 0 0.25 0.25 {}
T {matches M7c} 220 350 0 0 0.25 0.25 {}
T {balances M7} 110 470 0 0 0.25 0.25 {}
N -800 -400 380 -400 {lab=vdd}
N -800 560 20 560 {lab=vss}
N -360 -400 -360 -330 {lab=vdd}
N -360 -300 -380 -300 {lab=vdd}
N -380 -300 -380 -400 {lab=vdd}
N 360 -400 360 -330 {lab=vdd}
N 360 -300 380 -300 {lab=vdd}
N 380 -300 380 -400 {lab=vdd}
N -320 -300 0 -300 {lab=vbp}
N 0 -300 320 -300 {lab=vbp}
N 0 -300 0 -350 {lab=vbp}
N -360 -270 -360 -220 {lab=ta}
N -460 -220 -360 -220 {lab=ta}
N -360 -220 -180 -220 {lab=ta}
N -460 -220 -460 -170 {lab=ta}
N -460 -140 -440 -140 {lab=ta}
N -440 -140 -440 -220 {lab=ta}
N -180 -220 -180 -170 {lab=ta}
N -180 -140 -200 -140 {lab=ta}
N -200 -140 -200 -220 {lab=ta}
N 360 -270 360 -220 {lab=tb}
N 460 -220 360 -220 {lab=tb}
N 360 -220 180 -220 {lab=tb}
N 460 -220 460 -170 {lab=tb}
N 460 -140 440 -140 {lab=tb}
N 440 -140 440 -220 {lab=tb}
N 180 -220 180 -170 {lab=tb}
N 180 -140 200 -140 {lab=tb}
N 200 -140 200 -220 {lab=tb}
N -800 -140 -500 -140 {lab=s1p}
N 800 -140 500 -140 {lab=s1n}
N -140 -140 0 -140 {lab=vref1}
N 0 -140 140 -140 {lab=vref1}
N 0 -140 0 -200 {lab=vref1}
N -180 -110 -180 -40 {lab=cm1}
N 180 -110 180 -40 {lab=cm1}
N -180 -40 -100 -40 {lab=cm1}
N -100 -40 0 -40 {lab=cm1}
N 0 -40 180 -40 {lab=cm1}
N 0 -40 0 10 {lab=cm1}
N 40 40 120 40 {lab=vbnc}
N 0 40 -40 40 {lab=vss}
N 0 70 0 130 {lab=a7}
N -40 160 -100 160 {lab=cm1}
N -100 160 -100 60 {lab=cm1}
N -100 60 -100 -40 {lab=cm1}
N -100 60 -220 60 {lab=cm1}
N 0 190 0 220 {lab=vss}
N 0 220 40 220 {lab=vss}
N 0 160 20 160 {lab=vss}
N 20 160 20 220 {lab=vss}
N -460 -110 -460 280 {lab=dx}
N 460 -110 460 280 {lab=dx}
N -460 280 -100 280 {lab=dx}
N -100 280 0 280 {lab=dx}
N 0 280 460 280 {lab=dx}
N 0 280 0 330 {lab=dx}
N 40 360 120 360 {lab=vbnc}
N 0 360 -40 360 {lab=vss}
N 0 390 0 450 {lab=a8}
N -40 480 -100 480 {lab=dx}
N -100 480 -100 280 {lab=dx}
N 0 510 0 560 {lab=vss}
N 0 480 20 480 {lab=vss}
N 20 480 20 560 {lab=vss}
C {devices/iopin.sym} -800 -400 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -800 560 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -800 -140 0 1 {name=p3 lab=s1p sim_pinnumber=3}
C {devices/iopin.sym} 800 -140 0 0 {name=p4 lab=s1n sim_pinnumber=4}
C {devices/iopin.sym} 0 -200 0 0 {name=p5 lab=vref1 sim_pinnumber=5}
C {devices/iopin.sym} -220 60 0 1 {name=p6 lab=cm1 sim_pinnumber=6}
C {devices/iopin.sym} 0 -350 0 0 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} 120 40 0 0 {name=p8 lab=vbnc sim_pinnumber=8}
C {devices/lab_pin.sym} 120 360 0 1 {name=l1 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -40 40 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 40 220 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -270 -220 0 0 {name=l5 sig_type=std_logic lab=ta}
C {devices/lab_wire.sym} 270 -220 0 1 {name=l6 sig_type=std_logic lab=tb}
C {devices/lab_wire.sym} 0 100 1 0 {name=l7 sig_type=std_logic lab=a7}
C {devices/lab_wire.sym} 250 280 0 0 {name=l8 sig_type=std_logic lab=dx}
C {devices/lab_wire.sym} 0 420 1 0 {name=l9 sig_type=std_logic lab=a8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 -300 0 1 {name=XM1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -300 0 0 {name=XM2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -140 0 0 {name=XM3
W=160
L=1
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
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -140 0 1 {name=XM4
W=160
L=1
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
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -140 0 1 {name=XM5
W=160
L=1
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
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -140 0 0 {name=XM6
W=160
L=1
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
model=pfet_01v8_lvt
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 160 0 0 {name=XM7
W=22
L=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 40 0 1 {name=XM7c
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 480 0 0 {name=XM8
W=22
L=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 360 0 1 {name=XM8c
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
