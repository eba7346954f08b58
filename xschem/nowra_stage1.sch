v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_stage1: folded cascode with a PMOS input pair} -1000 -680 0 0 0.6 0.6 {}
T {160 uA at 0.2 uA/um, low Vdsat
for headroom at ss, L=1 against CLM} 130 -470 0 0 0.25 0.25 {}
T {moderate inversion (gm/Id 16),
250 um2 for flicker, well on
the source} -420 -230 0 0 0.25 0.25 {}
T {matches M2} 260 -230 0 0 0.25 0.25 {}
T {80 uA at the
vbp density} -570 -460 0 0 0.25 0.25 {}
T {0.5 uA/um at L=1, well on
the source as the vbpc diode} -570 -340 0 0 0.25 0.25 {}
T {80 uA at 2 uA/um,
as the vbnc diode} -570 -60 0 0 0.25 0.25 {}
T {80 uA, 440 um2. W/L 14.5 keeps
50 mV over Vdsat at ff 85 C,
L=5.5 keeps its flicker near the pair's} -980 140 0 0 0.25 0.25 {}
T {80 uA, half the sink under cm1.
W/L 14 keeps cm1 low for the
cmfb1 pairs at ff 85 C, and 42.6 um
centres x1 on vref1 over the corners} -420 120 0 0 0.25 0.25 {}
T {matches M10} 820 -460 0 0 0.25 0.25 {}
T {matches M12} 820 -340 0 0 0.25 0.25 {}
T {matches M8} 820 -80 0 0 0.25 0.25 {}
T {matches M4} 820 140 0 0 0.25 0.25 {}
T {matches M6} 280 120 0 0 0.25 0.25 {}
N -1000 -520 680 -520 {lab=vdd}
N -1000 340 680 340 {lab=vss}
N -1000 -420 -720 -420 {lab=vbp}
N -680 -520 -680 -450 {lab=vdd}
N -680 -420 -660 -420 {lab=vdd}
N -660 -420 -660 -520 {lab=vdd}
N -680 -390 -680 -360 {lab=pn}
N -680 -360 -680 -330 {lab=pn}
N -1000 -300 -720 -300 {lab=vbpc}
N -680 -300 -660 -300 {lab=pn}
N -660 -300 -660 -360 {lab=pn}
N -660 -360 -680 -360 {lab=pn}
N -680 -270 -680 -200 {lab=x1n}
N -680 -200 -680 -130 {lab=x1n}
N -1000 -200 -680 -200 {lab=x1n}
N -1000 -100 -720 -100 {lab=vbnc}
N -680 -100 -580 -100 {lab=vss}
N -680 -70 -680 0 {lab=fn}
N -680 0 -680 140 {lab=fn}
N -680 140 -680 210 {lab=fn}
N -680 140 -480 140 {lab=fn}
N -480 140 -480 210 {lab=fn}
N -1000 240 -720 240 {lab=vbn}
N -680 270 -680 340 {lab=vss}
N -680 240 -660 240 {lab=vss}
N -660 240 -660 340 {lab=vss}
N -480 270 -480 340 {lab=vss}
N -480 240 -500 240 {lab=vss}
N -500 240 -500 340 {lab=vss}
N -440 240 0 240 {lab=cm1}
N 0 240 440 240 {lab=cm1}
N 0 190 0 240 {lab=cm1}
N 20 -520 20 -450 {lab=vdd}
N 20 -420 40 -420 {lab=vdd}
N 40 -420 40 -520 {lab=vdd}
N -20 -420 -60 -420 {lab=vbp}
N 20 -390 20 -340 {lab=tail}
N -180 -340 20 -340 {lab=tail}
N 20 -340 180 -340 {lab=tail}
N -180 -340 -180 -310 {lab=tail}
N -180 -280 -160 -280 {lab=tail}
N -160 -280 -160 -340 {lab=tail}
N 180 -340 180 -310 {lab=tail}
N 180 -280 160 -280 {lab=tail}
N 160 -280 160 -340 {lab=tail}
N -300 -280 -220 -280 {lab=vgp}
N 300 -280 220 -280 {lab=vgn}
N -180 -250 -180 0 {lab=fn}
N -680 0 -180 0 {lab=fn}
N 180 -250 180 0 {lab=fp}
N 680 0 180 0 {lab=fp}
N 680 -520 680 -450 {lab=vdd}
N 680 -420 660 -420 {lab=vdd}
N 660 -420 660 -520 {lab=vdd}
N 720 -420 760 -420 {lab=vbp}
N 680 -390 680 -360 {lab=pp}
N 680 -360 680 -330 {lab=pp}
N 680 -300 660 -300 {lab=pp}
N 660 -300 660 -360 {lab=pp}
N 660 -360 680 -360 {lab=pp}
N 720 -300 760 -300 {lab=vbpc}
N 680 -270 680 -200 {lab=x1p}
N 680 -200 680 -130 {lab=x1p}
N 1000 -200 680 -200 {lab=x1p}
N 720 -100 760 -100 {lab=vbnc}
N 680 -100 580 -100 {lab=vss}
N 680 -70 680 0 {lab=fp}
N 680 0 680 140 {lab=fp}
N 680 140 680 210 {lab=fp}
N 680 140 480 140 {lab=fp}
N 480 140 480 210 {lab=fp}
N 720 240 760 240 {lab=vbn}
N 680 270 680 340 {lab=vss}
N 680 240 660 240 {lab=vss}
N 660 240 660 340 {lab=vss}
N 480 270 480 340 {lab=vss}
N 480 240 500 240 {lab=vss}
N 500 240 500 340 {lab=vss}
C {devices/iopin.sym} -1000 -520 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -1000 340 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -300 -280 0 1 {name=p3 lab=vgp sim_pinnumber=3}
C {devices/iopin.sym} 300 -280 0 0 {name=p4 lab=vgn sim_pinnumber=4}
C {devices/iopin.sym} 1000 -200 0 0 {name=p5 lab=x1p sim_pinnumber=5}
C {devices/iopin.sym} -1000 -200 0 1 {name=p6 lab=x1n sim_pinnumber=6}
C {devices/iopin.sym} -1000 -420 0 1 {name=p7 lab=vbp sim_pinnumber=7}
C {devices/iopin.sym} -1000 -300 0 1 {name=p8 lab=vbpc sim_pinnumber=8}
C {devices/iopin.sym} -1000 240 0 1 {name=p9 lab=vbn sim_pinnumber=9}
C {devices/iopin.sym} -1000 -100 0 1 {name=p10 lab=vbnc sim_pinnumber=10}
C {devices/iopin.sym} 0 190 0 0 {name=p11 lab=cm1 sim_pinnumber=11}
C {devices/lab_pin.sym} -60 -420 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 760 -420 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l3 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l4 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 760 240 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 100 -340 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} -680 -360 1 0 {name=l9 sig_type=std_logic lab=pn}
C {devices/lab_wire.sym} 680 -360 3 1 {name=l10 sig_type=std_logic lab=pp}
C {devices/lab_wire.sym} -430 0 0 0 {name=l11 sig_type=std_logic lab=fn}
C {devices/lab_wire.sym} 430 0 0 1 {name=l12 sig_type=std_logic lab=fp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -420 0 0 {name=XM1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -280 0 0 {name=XM2
W=500
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -280 0 1 {name=XM3
W=500
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 1 {name=XM4
W=80
L=5.5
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
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8.sym} -700 240 0 0 {name=XM5
W=80
L=5.5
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
model=nfet_01v8
spiceprefix=""}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 240 0 0 {name=XM6
W=42.6
L=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 240 0 1 {name=XM7
W=42.6
L=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -100 0 1 {name=XM8
W=40
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -100 0 0 {name=XM9
W=40
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -420 0 1 {name=XM10
W=400
L=1
nf=40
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -420 0 0 {name=XM11
W=400
L=1
nf=40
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 1 {name=XM12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -300 0 0 {name=XM13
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
