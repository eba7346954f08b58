v {xschem version=3.4.7 file_version=1.2
* drawn by xschem/gen_bank.tcl, edit that script instead
}
G {}
K {}
V {}
S {}
E {}
T {nowra_bank: switched MIM bank, reset switch and code inverters} -4800 -900 0 0 0.6 0.6 {}
T {drawn by xschem/gen_bank.tcl, edit that script instead} -4800 -820 0 0 0.3 0.3 {}
C {devices/iopin.sym} -4800 -100 0 1 {name=p1 lab=vgp sim_pinnumber=1}
C {devices/iopin.sym} 4800 -100 0 0 {name=p2 lab=vgn sim_pinnumber=2}
C {devices/iopin.sym} -4800 -550 0 1 {name=p3 lab=outp sim_pinnumber=3}
C {devices/iopin.sym} 4800 -550 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {devices/iopin.sym} -1180 -225 0 1 {name=p5 lab=code3 sim_pinnumber=5}
N -1180 -225 -1100 -225 {lab=code3}
C {sky130_fd_pr/pfet_01v8.sym} -1080 -620 0 0 {name=XMi3p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N -1060 -700 -1060 -650 {lab=vdd}
N -1060 -620 -1040 -620 {lab=vdd}
N -1040 -620 -1040 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1080 170 0 0 {name=XMi3n
W=1
L=0.15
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
N -1060 250 -1060 200 {lab=vss}
N -1060 170 -1040 170 {lab=vss}
N -1040 170 -1040 250 {lab=vss}
N -1100 -620 -1100 -225 {lab=code3}
N -1100 -225 -1100 170 {lab=code3}
N -1060 -590 -1060 -225 {lab=bb3}
N -1060 -225 -1060 140 {lab=bb3}
N -1060 -225 -940 -225 {lab=bb3}
C {devices/lab_wire.sym} -1000 -225 0 0 {name=l1 sig_type=std_logic lab=bb3}
C {sky130_fd_pr/pfet_01v8.sym} -920 -620 0 0 {name=XMj3p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N -900 -700 -900 -650 {lab=vdd}
N -900 -620 -880 -620 {lab=vdd}
N -880 -620 -880 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -920 170 0 0 {name=XMj3n
W=1
L=0.15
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
N -900 250 -900 200 {lab=vss}
N -900 170 -880 170 {lab=vss}
N -880 170 -880 250 {lab=vss}
N -940 -620 -940 -225 {lab=bb3}
N -940 -225 -940 170 {lab=bb3}
N -900 -590 -900 -225 {lab=b3}
N -900 -225 -900 140 {lab=b3}
N -900 -225 -840 -225 {lab=b3}
C {devices/lab_pin.sym} -840 -225 0 1 {name=l2 sig_type=std_logic lab=b3}
C {devices/iopin.sym} -660 -225 0 1 {name=p6 lab=code2 sim_pinnumber=6}
N -660 -225 -580 -225 {lab=code2}
C {sky130_fd_pr/pfet_01v8.sym} -560 -620 0 0 {name=XMi2p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N -540 -700 -540 -650 {lab=vdd}
N -540 -620 -520 -620 {lab=vdd}
N -520 -620 -520 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -560 170 0 0 {name=XMi2n
W=1
L=0.15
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
N -540 250 -540 200 {lab=vss}
N -540 170 -520 170 {lab=vss}
N -520 170 -520 250 {lab=vss}
N -580 -620 -580 -225 {lab=code2}
N -580 -225 -580 170 {lab=code2}
N -540 -590 -540 -225 {lab=bb2}
N -540 -225 -540 140 {lab=bb2}
N -540 -225 -420 -225 {lab=bb2}
C {devices/lab_wire.sym} -480 -225 0 0 {name=l3 sig_type=std_logic lab=bb2}
C {sky130_fd_pr/pfet_01v8.sym} -400 -620 0 0 {name=XMj2p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N -380 -700 -380 -650 {lab=vdd}
N -380 -620 -360 -620 {lab=vdd}
N -360 -620 -360 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 170 0 0 {name=XMj2n
W=1
L=0.15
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
N -380 250 -380 200 {lab=vss}
N -380 170 -360 170 {lab=vss}
N -360 170 -360 250 {lab=vss}
N -420 -620 -420 -225 {lab=bb2}
N -420 -225 -420 170 {lab=bb2}
N -380 -590 -380 -225 {lab=b2}
N -380 -225 -380 140 {lab=b2}
N -380 -225 -320 -225 {lab=b2}
C {devices/lab_pin.sym} -320 -225 0 1 {name=l4 sig_type=std_logic lab=b2}
C {devices/iopin.sym} -140 -225 0 1 {name=p7 lab=code1 sim_pinnumber=7}
N -140 -225 -60 -225 {lab=code1}
C {sky130_fd_pr/pfet_01v8.sym} -40 -620 0 0 {name=XMi1p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N -20 -700 -20 -650 {lab=vdd}
N -20 -620 0 -620 {lab=vdd}
N 0 -620 0 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -40 170 0 0 {name=XMi1n
W=1
L=0.15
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
N -20 250 -20 200 {lab=vss}
N -20 170 0 170 {lab=vss}
N 0 170 0 250 {lab=vss}
N -60 -620 -60 -225 {lab=code1}
N -60 -225 -60 170 {lab=code1}
N -20 -590 -20 -225 {lab=bb1}
N -20 -225 -20 140 {lab=bb1}
N -20 -225 100 -225 {lab=bb1}
C {devices/lab_wire.sym} 40 -225 0 0 {name=l5 sig_type=std_logic lab=bb1}
C {sky130_fd_pr/pfet_01v8.sym} 120 -620 0 0 {name=XMj1p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N 140 -700 140 -650 {lab=vdd}
N 140 -620 160 -620 {lab=vdd}
N 160 -620 160 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 170 0 0 {name=XMj1n
W=1
L=0.15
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
N 140 250 140 200 {lab=vss}
N 140 170 160 170 {lab=vss}
N 160 170 160 250 {lab=vss}
N 100 -620 100 -225 {lab=bb1}
N 100 -225 100 170 {lab=bb1}
N 140 -590 140 -225 {lab=b1}
N 140 -225 140 140 {lab=b1}
N 140 -225 200 -225 {lab=b1}
C {devices/lab_pin.sym} 200 -225 0 1 {name=l6 sig_type=std_logic lab=b1}
C {devices/iopin.sym} 380 -225 0 1 {name=p8 lab=code0 sim_pinnumber=8}
N 380 -225 460 -225 {lab=code0}
C {sky130_fd_pr/pfet_01v8.sym} 480 -620 0 0 {name=XMi0p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N 500 -700 500 -650 {lab=vdd}
N 500 -620 520 -620 {lab=vdd}
N 520 -620 520 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 480 170 0 0 {name=XMi0n
W=1
L=0.15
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
N 500 250 500 200 {lab=vss}
N 500 170 520 170 {lab=vss}
N 520 170 520 250 {lab=vss}
N 460 -620 460 -225 {lab=code0}
N 460 -225 460 170 {lab=code0}
N 500 -590 500 -225 {lab=bb0}
N 500 -225 500 140 {lab=bb0}
N 500 -225 620 -225 {lab=bb0}
C {devices/lab_wire.sym} 560 -225 0 0 {name=l7 sig_type=std_logic lab=bb0}
C {sky130_fd_pr/pfet_01v8.sym} 640 -620 0 0 {name=XMj0p
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N 660 -700 660 -650 {lab=vdd}
N 660 -620 680 -620 {lab=vdd}
N 680 -620 680 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 170 0 0 {name=XMj0n
W=1
L=0.15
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
N 660 250 660 200 {lab=vss}
N 660 170 680 170 {lab=vss}
N 680 170 680 250 {lab=vss}
N 620 -620 620 -225 {lab=bb0}
N 620 -225 620 170 {lab=bb0}
N 660 -590 660 -225 {lab=b0}
N 660 -225 660 140 {lab=b0}
N 660 -225 720 -225 {lab=b0}
C {devices/lab_pin.sym} 720 -225 0 1 {name=l8 sig_type=std_logic lab=b0}
C {devices/iopin.sym} 900 -225 0 1 {name=p9 lab=reset sim_pinnumber=9}
N 900 -225 980 -225 {lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -620 0 0 {name=XMirp
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N 1020 -700 1020 -650 {lab=vdd}
N 1020 -620 1040 -620 {lab=vdd}
N 1040 -620 1040 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 170 0 0 {name=XMirn
W=1
L=0.15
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
N 1020 250 1020 200 {lab=vss}
N 1020 170 1040 170 {lab=vss}
N 1040 170 1040 250 {lab=vss}
N 980 -620 980 -225 {lab=reset}
N 980 -225 980 170 {lab=reset}
N 1020 -590 1020 -225 {lab=rb}
N 1020 -225 1020 140 {lab=rb}
N 1020 -225 1140 -225 {lab=rb}
C {devices/lab_wire.sym} 1080 -225 0 0 {name=l9 sig_type=std_logic lab=rb}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -620 0 0 {name=XMjrp
W=2
L=0.15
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
model=pfet_01v8
spiceprefix=""}
N 1180 -700 1180 -650 {lab=vdd}
N 1180 -620 1200 -620 {lab=vdd}
N 1200 -620 1200 -700 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 170 0 0 {name=XMjrn
W=1
L=0.15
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
N 1180 250 1180 200 {lab=vss}
N 1180 170 1200 170 {lab=vss}
N 1200 170 1200 250 {lab=vss}
N 1140 -620 1140 -225 {lab=rb}
N 1140 -225 1140 170 {lab=rb}
N 1180 -590 1180 -225 {lab=rs}
N 1180 -225 1180 140 {lab=rs}
N 1180 -225 1240 -225 {lab=rs}
C {devices/lab_pin.sym} 1240 -225 0 1 {name=l10 sig_type=std_logic lab=rs}
C {devices/iopin.sym} -4800 -700 0 1 {name=p10 lab=vdd sim_pinnumber=10}
C {devices/iopin.sym} -4800 250 0 1 {name=p11 lab=vss sim_pinnumber=11}
N -4800 -700 4800 -700 {lab=vdd}
N -4800 250 4800 250 {lab=vss}
T {code and reset buffers: the NMOS drive gates and
well ties only, and each PMOS is twice its NMOS
for the weak PMOS at ss} -1190 310 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -4630 -325 2 0 {name=XCpf
model=cap_mim_m3_1
W=20.47
L=20.47
MF=18
spiceprefix=""}
N -4630 -550 -4630 -355 {lab=outp}
N -4630 -295 -4630 -100 {lab=vgp}
C {devices/capa.sym} -4530 60 0 0 {name=Cw1 m=1 value=40f}
N -4530 -100 -4530 30 {lab=vgp}
N -4530 90 -4530 250 {lab=vss}
T {18 unit plates,
15.3 pF, so a = 1/18} -4610 -450 0 0 0.25 0.25 {}
T {wire load} -4500 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -4330 -425 2 0 {name=XCp3
model=cap_mim_m3_1
W=20.47
L=20.47
MF=8
spiceprefix=""}
N -4330 -550 -4330 -455 {lab=outp}
N -4330 -395 -4330 -300 {lab=tp3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -4170 -425 0 0 {name=XMtpp3
W=0.42
L=0.35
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
N -4150 -550 -4150 -455 {lab=outp}
N -4150 -395 -4150 -300 {lab=tp3}
N -4190 -425 -4220 -425 {lab=b3}
C {devices/lab_pin.sym} -4220 -425 0 0 {name=l11 sig_type=std_logic lab=b3}
N -4150 -425 -4070 -425 {lab=vdd}
C {devices/lab_pin.sym} -4070 -425 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -3930 -425 2 1 {name=XMtnp3
W=0.42
L=0.15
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
N -3910 -550 -3910 -455 {lab=outp}
N -3910 -395 -3910 -300 {lab=tp3}
N -3950 -425 -3980 -425 {lab=bb3}
C {devices/lab_pin.sym} -3980 -425 0 0 {name=l13 sig_type=std_logic lab=bb3}
N -3910 -425 -3830 -425 {lab=vss}
C {devices/lab_pin.sym} -3830 -425 0 1 {name=l14 sig_type=std_logic lab=vss}
N -4330 -300 -3790 -300 {lab=tp3}
C {devices/lab_wire.sym} -4240 -300 0 0 {name=l15 sig_type=std_logic lab=tp3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -4170 -200 0 0 {name=XMsp3
W=56
L=0.15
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
N -4150 -230 -4150 -300 {lab=tp3}
N -4150 -170 -4150 -100 {lab=vgp}
N -4190 -200 -4220 -200 {lab=b3}
C {devices/lab_pin.sym} -4220 -200 0 0 {name=l16 sig_type=std_logic lab=b3}
N -4150 -200 -4130 -200 {lab=wp3}
N -4130 -200 -4130 -260 {lab=wp3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3970 -200 0 0 {name=XMwap3
W=0.42
L=0.15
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
N -3950 -230 -3950 -260 {lab=wp3}
N -3950 -170 -3950 -100 {lab=vgp}
N -3990 -200 -4020 -200 {lab=b3}
C {devices/lab_pin.sym} -4020 -200 0 0 {name=l17 sig_type=std_logic lab=b3}
N -3950 -200 -3930 -200 {lab=wp3}
N -3930 -200 -3930 -260 {lab=wp3}
N -4130 -260 -3890 -260 {lab=wp3}
C {devices/lab_wire.sym} -4040 -260 0 0 {name=l18 sig_type=std_logic lab=wp3}
C {sky130_fd_pr/nfet_01v8.sym} -3910 100 0 0 {name=XMwbp3
W=0.42
L=0.15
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
N -3890 -260 -3890 70 {lab=wp3}
N -3890 130 -3890 250 {lab=vss}
N -3930 100 -3960 100 {lab=bb3}
C {devices/lab_pin.sym} -3960 100 0 0 {name=l19 sig_type=std_logic lab=bb3}
N -3890 100 -3870 100 {lab=vss}
N -3870 100 -3870 250 {lab=vss}
C {devices/capa.sym} -3790 -240 0 0 {name=Cwtp3 m=1 value=10f}
N -3790 -300 -3790 -270 {lab=tp3}
N -3790 -210 -3790 -190 {lab=vss}
C {devices/lab_pin.sym} -3790 -190 0 1 {name=l20 sig_type=std_logic lab=vss}
T {bit 3: 8 unit plates of 0.85 pF} -4350 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3680 -425 2 0 {name=XCp2
model=cap_mim_m3_1
W=20.47
L=20.47
MF=4
spiceprefix=""}
N -3680 -550 -3680 -455 {lab=outp}
N -3680 -395 -3680 -300 {lab=tp2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -3520 -425 0 0 {name=XMtpp2
W=0.42
L=0.35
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
N -3500 -550 -3500 -455 {lab=outp}
N -3500 -395 -3500 -300 {lab=tp2}
N -3540 -425 -3570 -425 {lab=b2}
C {devices/lab_pin.sym} -3570 -425 0 0 {name=l21 sig_type=std_logic lab=b2}
N -3500 -425 -3420 -425 {lab=vdd}
C {devices/lab_pin.sym} -3420 -425 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -3280 -425 2 1 {name=XMtnp2
W=0.42
L=0.15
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
N -3260 -550 -3260 -455 {lab=outp}
N -3260 -395 -3260 -300 {lab=tp2}
N -3300 -425 -3330 -425 {lab=bb2}
C {devices/lab_pin.sym} -3330 -425 0 0 {name=l23 sig_type=std_logic lab=bb2}
N -3260 -425 -3180 -425 {lab=vss}
C {devices/lab_pin.sym} -3180 -425 0 1 {name=l24 sig_type=std_logic lab=vss}
N -3680 -300 -3140 -300 {lab=tp2}
C {devices/lab_wire.sym} -3590 -300 0 0 {name=l25 sig_type=std_logic lab=tp2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3520 -200 0 0 {name=XMsp2
W=28
L=0.15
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
N -3500 -230 -3500 -300 {lab=tp2}
N -3500 -170 -3500 -100 {lab=vgp}
N -3540 -200 -3570 -200 {lab=b2}
C {devices/lab_pin.sym} -3570 -200 0 0 {name=l26 sig_type=std_logic lab=b2}
N -3500 -200 -3480 -200 {lab=wp2}
N -3480 -200 -3480 -260 {lab=wp2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -3320 -200 0 0 {name=XMwap2
W=0.42
L=0.15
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
N -3300 -230 -3300 -260 {lab=wp2}
N -3300 -170 -3300 -100 {lab=vgp}
N -3340 -200 -3370 -200 {lab=b2}
C {devices/lab_pin.sym} -3370 -200 0 0 {name=l27 sig_type=std_logic lab=b2}
N -3300 -200 -3280 -200 {lab=wp2}
N -3280 -200 -3280 -260 {lab=wp2}
N -3480 -260 -3240 -260 {lab=wp2}
C {devices/lab_wire.sym} -3390 -260 0 0 {name=l28 sig_type=std_logic lab=wp2}
C {sky130_fd_pr/nfet_01v8.sym} -3260 100 0 0 {name=XMwbp2
W=0.42
L=0.15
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
N -3240 -260 -3240 70 {lab=wp2}
N -3240 130 -3240 250 {lab=vss}
N -3280 100 -3310 100 {lab=bb2}
C {devices/lab_pin.sym} -3310 100 0 0 {name=l29 sig_type=std_logic lab=bb2}
N -3240 100 -3220 100 {lab=vss}
N -3220 100 -3220 250 {lab=vss}
C {devices/capa.sym} -3140 -240 0 0 {name=Cwtp2 m=1 value=10f}
N -3140 -300 -3140 -270 {lab=tp2}
N -3140 -210 -3140 -190 {lab=vss}
C {devices/lab_pin.sym} -3140 -190 0 1 {name=l30 sig_type=std_logic lab=vss}
T {bit 2: 4 unit plates of 0.85 pF} -3700 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3030 -425 2 0 {name=XCp1
model=cap_mim_m3_1
W=20.47
L=20.47
MF=2
spiceprefix=""}
N -3030 -550 -3030 -455 {lab=outp}
N -3030 -395 -3030 -300 {lab=tp1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2870 -425 0 0 {name=XMtpp1
W=0.42
L=0.35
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
N -2850 -550 -2850 -455 {lab=outp}
N -2850 -395 -2850 -300 {lab=tp1}
N -2890 -425 -2920 -425 {lab=b1}
C {devices/lab_pin.sym} -2920 -425 0 0 {name=l31 sig_type=std_logic lab=b1}
N -2850 -425 -2770 -425 {lab=vdd}
C {devices/lab_pin.sym} -2770 -425 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -2630 -425 2 1 {name=XMtnp1
W=0.42
L=0.15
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
N -2610 -550 -2610 -455 {lab=outp}
N -2610 -395 -2610 -300 {lab=tp1}
N -2650 -425 -2680 -425 {lab=bb1}
C {devices/lab_pin.sym} -2680 -425 0 0 {name=l33 sig_type=std_logic lab=bb1}
N -2610 -425 -2530 -425 {lab=vss}
C {devices/lab_pin.sym} -2530 -425 0 1 {name=l34 sig_type=std_logic lab=vss}
N -3030 -300 -2490 -300 {lab=tp1}
C {devices/lab_wire.sym} -2940 -300 0 0 {name=l35 sig_type=std_logic lab=tp1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2870 -200 0 0 {name=XMsp1
W=14
L=0.15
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
N -2850 -230 -2850 -300 {lab=tp1}
N -2850 -170 -2850 -100 {lab=vgp}
N -2890 -200 -2920 -200 {lab=b1}
C {devices/lab_pin.sym} -2920 -200 0 0 {name=l36 sig_type=std_logic lab=b1}
N -2850 -200 -2830 -200 {lab=wp1}
N -2830 -200 -2830 -260 {lab=wp1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2670 -200 0 0 {name=XMwap1
W=0.42
L=0.15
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
N -2650 -230 -2650 -260 {lab=wp1}
N -2650 -170 -2650 -100 {lab=vgp}
N -2690 -200 -2720 -200 {lab=b1}
C {devices/lab_pin.sym} -2720 -200 0 0 {name=l37 sig_type=std_logic lab=b1}
N -2650 -200 -2630 -200 {lab=wp1}
N -2630 -200 -2630 -260 {lab=wp1}
N -2830 -260 -2590 -260 {lab=wp1}
C {devices/lab_wire.sym} -2740 -260 0 0 {name=l38 sig_type=std_logic lab=wp1}
C {sky130_fd_pr/nfet_01v8.sym} -2610 100 0 0 {name=XMwbp1
W=0.42
L=0.15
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
N -2590 -260 -2590 70 {lab=wp1}
N -2590 130 -2590 250 {lab=vss}
N -2630 100 -2660 100 {lab=bb1}
C {devices/lab_pin.sym} -2660 100 0 0 {name=l39 sig_type=std_logic lab=bb1}
N -2590 100 -2570 100 {lab=vss}
N -2570 100 -2570 250 {lab=vss}
C {devices/capa.sym} -2490 -240 0 0 {name=Cwtp1 m=1 value=10f}
N -2490 -300 -2490 -270 {lab=tp1}
N -2490 -210 -2490 -190 {lab=vss}
C {devices/lab_pin.sym} -2490 -190 0 1 {name=l40 sig_type=std_logic lab=vss}
T {bit 1: 2 unit plates of 0.85 pF} -3050 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2380 -425 2 0 {name=XCp0
model=cap_mim_m3_1
W=20.47
L=20.47
MF=1
spiceprefix=""}
N -2380 -550 -2380 -455 {lab=outp}
N -2380 -395 -2380 -300 {lab=tp0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -2220 -425 0 0 {name=XMtpp0
W=0.42
L=0.35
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
N -2200 -550 -2200 -455 {lab=outp}
N -2200 -395 -2200 -300 {lab=tp0}
N -2240 -425 -2270 -425 {lab=b0}
C {devices/lab_pin.sym} -2270 -425 0 0 {name=l41 sig_type=std_logic lab=b0}
N -2200 -425 -2120 -425 {lab=vdd}
C {devices/lab_pin.sym} -2120 -425 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1980 -425 2 1 {name=XMtnp0
W=0.42
L=0.15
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
N -1960 -550 -1960 -455 {lab=outp}
N -1960 -395 -1960 -300 {lab=tp0}
N -2000 -425 -2030 -425 {lab=bb0}
C {devices/lab_pin.sym} -2030 -425 0 0 {name=l43 sig_type=std_logic lab=bb0}
N -1960 -425 -1880 -425 {lab=vss}
C {devices/lab_pin.sym} -1880 -425 0 1 {name=l44 sig_type=std_logic lab=vss}
N -2380 -300 -1840 -300 {lab=tp0}
C {devices/lab_wire.sym} -2290 -300 0 0 {name=l45 sig_type=std_logic lab=tp0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2220 -200 0 0 {name=XMsp0
W=7
L=0.15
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
N -2200 -230 -2200 -300 {lab=tp0}
N -2200 -170 -2200 -100 {lab=vgp}
N -2240 -200 -2270 -200 {lab=b0}
C {devices/lab_pin.sym} -2270 -200 0 0 {name=l46 sig_type=std_logic lab=b0}
N -2200 -200 -2180 -200 {lab=wp0}
N -2180 -200 -2180 -260 {lab=wp0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -2020 -200 0 0 {name=XMwap0
W=0.42
L=0.15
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
N -2000 -230 -2000 -260 {lab=wp0}
N -2000 -170 -2000 -100 {lab=vgp}
N -2040 -200 -2070 -200 {lab=b0}
C {devices/lab_pin.sym} -2070 -200 0 0 {name=l47 sig_type=std_logic lab=b0}
N -2000 -200 -1980 -200 {lab=wp0}
N -1980 -200 -1980 -260 {lab=wp0}
N -2180 -260 -1940 -260 {lab=wp0}
C {devices/lab_wire.sym} -2090 -260 0 0 {name=l48 sig_type=std_logic lab=wp0}
C {sky130_fd_pr/nfet_01v8.sym} -1960 100 0 0 {name=XMwbp0
W=0.42
L=0.15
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
N -1940 -260 -1940 70 {lab=wp0}
N -1940 130 -1940 250 {lab=vss}
N -1980 100 -2010 100 {lab=bb0}
C {devices/lab_pin.sym} -2010 100 0 0 {name=l49 sig_type=std_logic lab=bb0}
N -1940 100 -1920 100 {lab=vss}
N -1920 100 -1920 250 {lab=vss}
C {devices/capa.sym} -1840 -240 0 0 {name=Cwtp0 m=1 value=10f}
N -1840 -300 -1840 -270 {lab=tp0}
N -1840 -210 -1840 -190 {lab=vss}
C {devices/lab_pin.sym} -1840 -190 0 1 {name=l50 sig_type=std_logic lab=vss}
T {bit 0: 1 unit plate of 0.85 pF} -2400 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -1730 -425 2 0 {name=XRrp
W=2.85
L=8
model=res_high_po
spiceprefix=""
mult=1}
N -1730 -550 -1730 -455 {lab=outp}
N -1730 -395 -1730 -300 {lab=rp}
N -1710 -425 -1630 -425 {lab=vss}
C {devices/lab_pin.sym} -1630 -425 0 1 {name=l51 sig_type=std_logic lab=vss}
N -1730 -300 -1550 -300 {lab=rp}
C {devices/lab_wire.sym} -1640 -300 0 0 {name=l52 sig_type=std_logic lab=rp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1570 -200 0 0 {name=XMrp
W=6
L=0.15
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
N -1550 -230 -1550 -300 {lab=rp}
N -1550 -170 -1550 -100 {lab=vgp}
N -1590 -200 -1620 -200 {lab=rs}
C {devices/lab_pin.sym} -1620 -200 0 0 {name=l53 sig_type=std_logic lab=rs}
N -1550 -200 -1530 -200 {lab=wrp}
N -1530 -200 -1530 -260 {lab=wrp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1370 -200 0 0 {name=XMwarp
W=0.42
L=0.15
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
N -1350 -230 -1350 -260 {lab=wrp}
N -1350 -170 -1350 -100 {lab=vgp}
N -1390 -200 -1420 -200 {lab=rs}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l54 sig_type=std_logic lab=rs}
N -1350 -200 -1330 -200 {lab=wrp}
N -1330 -200 -1330 -260 {lab=wrp}
N -1530 -260 -1290 -260 {lab=wrp}
C {devices/lab_wire.sym} -1440 -260 0 0 {name=l55 sig_type=std_logic lab=wrp}
C {sky130_fd_pr/nfet_01v8.sym} -1310 100 0 0 {name=XMwbrp
W=0.42
L=0.15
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
N -1290 -260 -1290 70 {lab=wrp}
N -1290 130 -1290 250 {lab=vss}
N -1330 100 -1360 100 {lab=rb}
C {devices/lab_pin.sym} -1360 100 0 0 {name=l56 sig_type=std_logic lab=rb}
N -1290 100 -1270 100 {lab=vss}
N -1270 100 -1270 250 {lab=vss}
T {reset} -1750 -650 0 0 0.3 0.3 {}
N -4800 -100 -1350 -100 {lab=vgp}
N -4800 -550 -1730 -550 {lab=outp}
T {XMtp covers the upper part of the swing,
XMtn is the weak tie of the idle plate to the output} -4350 -610 0 0 0.25 0.25 {}
T {XMs: isolated well, on-resistance scaled to the
plates, about 100 ohm at ss and -20 C (bit 3)
XMwa: well to the virtual ground while on
XMwb: well to vss while off, so no junction
forward-biases at full swing} -4350 -60 0 0 0.25 0.25 {}
T {XRr: about 1 kohm keeps the loop
stable with reset closed
XMr: isolated well, small next to the 1 kohm
XMwar, XMwbr: well to the virtual ground
while closed and to vss while open} -1750 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4630 -325 2 1 {name=XCnf
model=cap_mim_m3_1
W=20.47
L=20.47
MF=18
spiceprefix=""}
N 4630 -550 4630 -355 {lab=outn}
N 4630 -295 4630 -100 {lab=vgn}
C {devices/capa.sym} 4530 60 0 1 {name=Cw2 m=1 value=40f}
N 4530 -100 4530 30 {lab=vgn}
N 4530 90 4530 250 {lab=vss}
T {matches side p} 4512 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4330 -425 2 1 {name=XCn3
model=cap_mim_m3_1
W=20.47
L=20.47
MF=8
spiceprefix=""}
N 4330 -550 4330 -455 {lab=outn}
N 4330 -395 4330 -300 {lab=tn3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4170 -425 0 1 {name=XMtpn3
W=0.42
L=0.35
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
N 4150 -550 4150 -455 {lab=outn}
N 4150 -395 4150 -300 {lab=tn3}
N 4190 -425 4220 -425 {lab=b3}
C {devices/lab_pin.sym} 4220 -425 0 1 {name=l57 sig_type=std_logic lab=b3}
N 4150 -425 4070 -425 {lab=vdd}
C {devices/lab_pin.sym} 4070 -425 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3930 -425 2 0 {name=XMtnn3
W=0.42
L=0.15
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
N 3910 -550 3910 -455 {lab=outn}
N 3910 -395 3910 -300 {lab=tn3}
N 3950 -425 3980 -425 {lab=bb3}
C {devices/lab_pin.sym} 3980 -425 0 1 {name=l59 sig_type=std_logic lab=bb3}
N 3910 -425 3830 -425 {lab=vss}
C {devices/lab_pin.sym} 3830 -425 0 0 {name=l60 sig_type=std_logic lab=vss}
N 4330 -300 3790 -300 {lab=tn3}
C {devices/lab_wire.sym} 4240 -300 0 0 {name=l61 sig_type=std_logic lab=tn3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4170 -200 0 1 {name=XMsn3
W=56
L=0.15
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
N 4150 -230 4150 -300 {lab=tn3}
N 4150 -170 4150 -100 {lab=vgn}
N 4190 -200 4220 -200 {lab=b3}
C {devices/lab_pin.sym} 4220 -200 0 1 {name=l62 sig_type=std_logic lab=b3}
N 4150 -200 4130 -200 {lab=wn3}
N 4130 -200 4130 -260 {lab=wn3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3970 -200 0 1 {name=XMwan3
W=0.42
L=0.15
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
N 3950 -230 3950 -260 {lab=wn3}
N 3950 -170 3950 -100 {lab=vgn}
N 3990 -200 4020 -200 {lab=b3}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l63 sig_type=std_logic lab=b3}
N 3950 -200 3930 -200 {lab=wn3}
N 3930 -200 3930 -260 {lab=wn3}
N 4130 -260 3890 -260 {lab=wn3}
C {devices/lab_wire.sym} 4040 -260 0 0 {name=l64 sig_type=std_logic lab=wn3}
C {sky130_fd_pr/nfet_01v8.sym} 3910 100 0 1 {name=XMwbn3
W=0.42
L=0.15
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
N 3890 -260 3890 70 {lab=wn3}
N 3890 130 3890 250 {lab=vss}
N 3930 100 3960 100 {lab=bb3}
C {devices/lab_pin.sym} 3960 100 0 1 {name=l65 sig_type=std_logic lab=bb3}
N 3890 100 3870 100 {lab=vss}
N 3870 100 3870 250 {lab=vss}
C {devices/capa.sym} 3790 -240 0 1 {name=Cwtn3 m=1 value=10f}
N 3790 -300 3790 -270 {lab=tn3}
N 3790 -210 3790 -190 {lab=vss}
C {devices/lab_pin.sym} 3790 -190 0 1 {name=l66 sig_type=std_logic lab=vss}
T {bit 3} 4308 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3680 -425 2 1 {name=XCn2
model=cap_mim_m3_1
W=20.47
L=20.47
MF=4
spiceprefix=""}
N 3680 -550 3680 -455 {lab=outn}
N 3680 -395 3680 -300 {lab=tn2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 -425 0 1 {name=XMtpn2
W=0.42
L=0.35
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
N 3500 -550 3500 -455 {lab=outn}
N 3500 -395 3500 -300 {lab=tn2}
N 3540 -425 3570 -425 {lab=b2}
C {devices/lab_pin.sym} 3570 -425 0 1 {name=l67 sig_type=std_logic lab=b2}
N 3500 -425 3420 -425 {lab=vdd}
C {devices/lab_pin.sym} 3420 -425 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -425 2 0 {name=XMtnn2
W=0.42
L=0.15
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
N 3260 -550 3260 -455 {lab=outn}
N 3260 -395 3260 -300 {lab=tn2}
N 3300 -425 3330 -425 {lab=bb2}
C {devices/lab_pin.sym} 3330 -425 0 1 {name=l69 sig_type=std_logic lab=bb2}
N 3260 -425 3180 -425 {lab=vss}
C {devices/lab_pin.sym} 3180 -425 0 0 {name=l70 sig_type=std_logic lab=vss}
N 3680 -300 3140 -300 {lab=tn2}
C {devices/lab_wire.sym} 3590 -300 0 0 {name=l71 sig_type=std_logic lab=tn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 -200 0 1 {name=XMsn2
W=28
L=0.15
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
N 3500 -230 3500 -300 {lab=tn2}
N 3500 -170 3500 -100 {lab=vgn}
N 3540 -200 3570 -200 {lab=b2}
C {devices/lab_pin.sym} 3570 -200 0 1 {name=l72 sig_type=std_logic lab=b2}
N 3500 -200 3480 -200 {lab=wn2}
N 3480 -200 3480 -260 {lab=wn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3320 -200 0 1 {name=XMwan2
W=0.42
L=0.15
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
N 3300 -230 3300 -260 {lab=wn2}
N 3300 -170 3300 -100 {lab=vgn}
N 3340 -200 3370 -200 {lab=b2}
C {devices/lab_pin.sym} 3370 -200 0 1 {name=l73 sig_type=std_logic lab=b2}
N 3300 -200 3280 -200 {lab=wn2}
N 3280 -200 3280 -260 {lab=wn2}
N 3480 -260 3240 -260 {lab=wn2}
C {devices/lab_wire.sym} 3390 -260 0 0 {name=l74 sig_type=std_logic lab=wn2}
C {sky130_fd_pr/nfet_01v8.sym} 3260 100 0 1 {name=XMwbn2
W=0.42
L=0.15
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
N 3240 -260 3240 70 {lab=wn2}
N 3240 130 3240 250 {lab=vss}
N 3280 100 3310 100 {lab=bb2}
C {devices/lab_pin.sym} 3310 100 0 1 {name=l75 sig_type=std_logic lab=bb2}
N 3240 100 3220 100 {lab=vss}
N 3220 100 3220 250 {lab=vss}
C {devices/capa.sym} 3140 -240 0 1 {name=Cwtn2 m=1 value=10f}
N 3140 -300 3140 -270 {lab=tn2}
N 3140 -210 3140 -190 {lab=vss}
C {devices/lab_pin.sym} 3140 -190 0 1 {name=l76 sig_type=std_logic lab=vss}
T {bit 2} 3658 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3030 -425 2 1 {name=XCn1
model=cap_mim_m3_1
W=20.47
L=20.47
MF=2
spiceprefix=""}
N 3030 -550 3030 -455 {lab=outn}
N 3030 -395 3030 -300 {lab=tn1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2870 -425 0 1 {name=XMtpn1
W=0.42
L=0.35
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
N 2850 -550 2850 -455 {lab=outn}
N 2850 -395 2850 -300 {lab=tn1}
N 2890 -425 2920 -425 {lab=b1}
C {devices/lab_pin.sym} 2920 -425 0 1 {name=l77 sig_type=std_logic lab=b1}
N 2850 -425 2770 -425 {lab=vdd}
C {devices/lab_pin.sym} 2770 -425 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2630 -425 2 0 {name=XMtnn1
W=0.42
L=0.15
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
N 2610 -550 2610 -455 {lab=outn}
N 2610 -395 2610 -300 {lab=tn1}
N 2650 -425 2680 -425 {lab=bb1}
C {devices/lab_pin.sym} 2680 -425 0 1 {name=l79 sig_type=std_logic lab=bb1}
N 2610 -425 2530 -425 {lab=vss}
C {devices/lab_pin.sym} 2530 -425 0 0 {name=l80 sig_type=std_logic lab=vss}
N 3030 -300 2490 -300 {lab=tn1}
C {devices/lab_wire.sym} 2940 -300 0 0 {name=l81 sig_type=std_logic lab=tn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2870 -200 0 1 {name=XMsn1
W=14
L=0.15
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
N 2850 -230 2850 -300 {lab=tn1}
N 2850 -170 2850 -100 {lab=vgn}
N 2890 -200 2920 -200 {lab=b1}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l82 sig_type=std_logic lab=b1}
N 2850 -200 2830 -200 {lab=wn1}
N 2830 -200 2830 -260 {lab=wn1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2670 -200 0 1 {name=XMwan1
W=0.42
L=0.15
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
N 2650 -230 2650 -260 {lab=wn1}
N 2650 -170 2650 -100 {lab=vgn}
N 2690 -200 2720 -200 {lab=b1}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l83 sig_type=std_logic lab=b1}
N 2650 -200 2630 -200 {lab=wn1}
N 2630 -200 2630 -260 {lab=wn1}
N 2830 -260 2590 -260 {lab=wn1}
C {devices/lab_wire.sym} 2740 -260 0 0 {name=l84 sig_type=std_logic lab=wn1}
C {sky130_fd_pr/nfet_01v8.sym} 2610 100 0 1 {name=XMwbn1
W=0.42
L=0.15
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
N 2590 -260 2590 70 {lab=wn1}
N 2590 130 2590 250 {lab=vss}
N 2630 100 2660 100 {lab=bb1}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l85 sig_type=std_logic lab=bb1}
N 2590 100 2570 100 {lab=vss}
N 2570 100 2570 250 {lab=vss}
C {devices/capa.sym} 2490 -240 0 1 {name=Cwtn1 m=1 value=10f}
N 2490 -300 2490 -270 {lab=tn1}
N 2490 -210 2490 -190 {lab=vss}
C {devices/lab_pin.sym} 2490 -190 0 1 {name=l86 sig_type=std_logic lab=vss}
T {bit 1} 3008 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 -425 2 1 {name=XCn0
model=cap_mim_m3_1
W=20.47
L=20.47
MF=1
spiceprefix=""}
N 2380 -550 2380 -455 {lab=outn}
N 2380 -395 2380 -300 {lab=tn0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -425 0 1 {name=XMtpn0
W=0.42
L=0.35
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
N 2200 -550 2200 -455 {lab=outn}
N 2200 -395 2200 -300 {lab=tn0}
N 2240 -425 2270 -425 {lab=b0}
C {devices/lab_pin.sym} 2270 -425 0 1 {name=l87 sig_type=std_logic lab=b0}
N 2200 -425 2120 -425 {lab=vdd}
C {devices/lab_pin.sym} 2120 -425 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -425 2 0 {name=XMtnn0
W=0.42
L=0.15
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
N 1960 -550 1960 -455 {lab=outn}
N 1960 -395 1960 -300 {lab=tn0}
N 2000 -425 2030 -425 {lab=bb0}
C {devices/lab_pin.sym} 2030 -425 0 1 {name=l89 sig_type=std_logic lab=bb0}
N 1960 -425 1880 -425 {lab=vss}
C {devices/lab_pin.sym} 1880 -425 0 0 {name=l90 sig_type=std_logic lab=vss}
N 2380 -300 1840 -300 {lab=tn0}
C {devices/lab_wire.sym} 2290 -300 0 0 {name=l91 sig_type=std_logic lab=tn0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 -200 0 1 {name=XMsn0
W=7
L=0.15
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
N 2200 -230 2200 -300 {lab=tn0}
N 2200 -170 2200 -100 {lab=vgn}
N 2240 -200 2270 -200 {lab=b0}
C {devices/lab_pin.sym} 2270 -200 0 1 {name=l92 sig_type=std_logic lab=b0}
N 2200 -200 2180 -200 {lab=wn0}
N 2180 -200 2180 -260 {lab=wn0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 -200 0 1 {name=XMwan0
W=0.42
L=0.15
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
N 2000 -230 2000 -260 {lab=wn0}
N 2000 -170 2000 -100 {lab=vgn}
N 2040 -200 2070 -200 {lab=b0}
C {devices/lab_pin.sym} 2070 -200 0 1 {name=l93 sig_type=std_logic lab=b0}
N 2000 -200 1980 -200 {lab=wn0}
N 1980 -200 1980 -260 {lab=wn0}
N 2180 -260 1940 -260 {lab=wn0}
C {devices/lab_wire.sym} 2090 -260 0 0 {name=l94 sig_type=std_logic lab=wn0}
C {sky130_fd_pr/nfet_01v8.sym} 1960 100 0 1 {name=XMwbn0
W=0.42
L=0.15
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
N 1940 -260 1940 70 {lab=wn0}
N 1940 130 1940 250 {lab=vss}
N 1980 100 2010 100 {lab=bb0}
C {devices/lab_pin.sym} 2010 100 0 1 {name=l95 sig_type=std_logic lab=bb0}
N 1940 100 1920 100 {lab=vss}
N 1920 100 1920 250 {lab=vss}
C {devices/capa.sym} 1840 -240 0 1 {name=Cwtn0 m=1 value=10f}
N 1840 -300 1840 -270 {lab=tn0}
N 1840 -210 1840 -190 {lab=vss}
C {devices/lab_pin.sym} 1840 -190 0 1 {name=l96 sig_type=std_logic lab=vss}
T {bit 0} 2358 -650 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1730 -425 2 1 {name=XRrn
W=2.85
L=8
model=res_high_po
spiceprefix=""
mult=1}
N 1730 -550 1730 -455 {lab=outn}
N 1730 -395 1730 -300 {lab=rn}
N 1710 -425 1630 -425 {lab=vss}
C {devices/lab_pin.sym} 1630 -425 0 0 {name=l97 sig_type=std_logic lab=vss}
N 1730 -300 1550 -300 {lab=rn}
C {devices/lab_wire.sym} 1640 -300 0 0 {name=l98 sig_type=std_logic lab=rn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1570 -200 0 1 {name=XMrn
W=6
L=0.15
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
N 1550 -230 1550 -300 {lab=rn}
N 1550 -170 1550 -100 {lab=vgn}
N 1590 -200 1620 -200 {lab=rs}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l99 sig_type=std_logic lab=rs}
N 1550 -200 1530 -200 {lab=wrn}
N 1530 -200 1530 -260 {lab=wrn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1370 -200 0 1 {name=XMwarn
W=0.42
L=0.15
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
N 1350 -230 1350 -260 {lab=wrn}
N 1350 -170 1350 -100 {lab=vgn}
N 1390 -200 1420 -200 {lab=rs}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l100 sig_type=std_logic lab=rs}
N 1350 -200 1330 -200 {lab=wrn}
N 1330 -200 1330 -260 {lab=wrn}
N 1530 -260 1290 -260 {lab=wrn}
C {devices/lab_wire.sym} 1440 -260 0 0 {name=l101 sig_type=std_logic lab=wrn}
C {sky130_fd_pr/nfet_01v8.sym} 1310 100 0 1 {name=XMwbrn
W=0.42
L=0.15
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
N 1290 -260 1290 70 {lab=wrn}
N 1290 130 1290 250 {lab=vss}
N 1330 100 1360 100 {lab=rb}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l102 sig_type=std_logic lab=rb}
N 1290 100 1270 100 {lab=vss}
N 1270 100 1270 250 {lab=vss}
T {reset} 1708 -650 0 0 0.3 0.3 {}
N 4800 -100 1350 -100 {lab=vgn}
N 4800 -550 1730 -550 {lab=outn}
