v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_stage2: class-AB output stage with Miller compensation} -2400 -700 0 0 0.6 0.6 {}
T {Miller compensation} -2300 -300 0 0 0.35 0.35 {}
T {C1a-d: 4.4 pF with the input pair gm
sets GBW, four units of 23.5 um as
the MIM generator stops at 30 um} -2200 60 0 0 0.25 0.25 {}
T {R1: about 500 ohm, zero
near the output pole} -2200 190 0 0 0.25 0.25 {}
T {9 to 22 uA over the corners,
20% of the stage at most} -1470 -330 0 0 0.25 0.25 {}
T {1.89 times M5, 4 um fingers,
L=1 halves the CLM spread of
the mirror ratio over supply} -1060 -355 0 0 0.25 0.25 {}
T {mirror diode, 4 um fingers
and L=1 like M7} -560 -340 0 0 0.25 0.25 {}
T {11 uA at the
vbp density} 40 -340 0 0 0.25 0.25 {}
T {150 uA, 1.5 times the vref1
replica. L=1 and W/L 60 hold
gm/Id near 13, so a mV of
x1 error moves it 1.3%} -1090 410 0 0 0.25 0.25 {}
T {17.6 uA keeper, which
sets where the injection
range sits} -770 240 0 0 0.25 0.25 {}
T {half of M1, 78 uA, driven
from the opposite x1,
30 um2 against mismatch} -560 410 0 0 0.25 0.25 {}
T {keeper reference, 11 uA pull-down
so the outputs cannot rest at vdd
with the input pair off} 40 410 0 0 0.25 0.25 {}
T {matches M9} 1400 -330 0 0 0.25 0.25 {}
T {matches M7} 990 -355 0 0 0.25 0.25 {}
T {matches M5} 490 -340 0 0 0.25 0.25 {}
T {matches M1} 1010 410 0 0 0.25 0.25 {}
T {matches M13} 690 240 0 0 0.25 0.25 {}
T {matches M3} 490 410 0 0 0.25 0.25 {}
T {matches C1 and R1} 2080 60 0 0 0.25 0.25 {}
N -2400 -500 2400 -500 {lab=vdd}
N -2400 500 2400 500 {lab=vss}
N -2400 -380 -1520 -380 {lab=cm2}
N -1480 -450 -1480 -410 {lab=vddi_p}
N -1480 -380 -1460 -380 {lab=vdd}
N -1460 -380 -1460 -500 {lab=vdd}
N -1480 -350 -1480 -280 {lab=outp}
N -1480 -280 -1120 -280 {lab=outp}
N -1120 -500 -1120 -410 {lab=vdd}
N -1120 -380 -1140 -380 {lab=vdd}
N -1140 -380 -1140 -500 {lab=vdd}
N -1120 -350 -1120 -280 {lab=outp}
N -1120 -280 -1120 -200 {lab=outp}
N -1120 -200 -1120 280 {lab=outp}
N -1120 280 -1120 350 {lab=outp}
N -1120 -200 -1740 -200 {lab=outp}
N -1740 -200 -1910 -200 {lab=outp}
N -1910 -200 -2080 -200 {lab=outp}
N -2080 -200 -2250 -200 {lab=outp}
N -2250 -200 -2400 -200 {lab=outp}
N -1740 -200 -1740 -90 {lab=outp}
N -1910 -200 -1910 -90 {lab=outp}
N -2080 -200 -2080 -90 {lab=outp}
N -2250 -200 -2250 -90 {lab=outp}
N -1740 -30 -1740 40 {lab=zp}
N -1910 -30 -1910 40 {lab=zp}
N -2080 -30 -2080 40 {lab=zp}
N -2250 -30 -2250 40 {lab=zp}
N -2250 40 -2080 40 {lab=zp}
N -2080 40 -1910 40 {lab=zp}
N -1910 40 -1740 40 {lab=zp}
N -2250 40 -2250 130 {lab=zp}
N -2250 190 -2250 380 {lab=x1p}
N -2270 160 -2310 160 {lab=vss}
N -2400 380 -2250 380 {lab=x1p}
N -2250 380 -1160 380 {lab=x1p}
N -1120 410 -1120 450 {lab=vsso_p}
N -1120 380 -1100 380 {lab=vss}
N -1100 380 -1100 500 {lab=vss}
N -820 410 -820 500 {lab=vss}
N -820 380 -840 380 {lab=vss}
N -840 380 -840 500 {lab=vss}
N -820 350 -820 280 {lab=outp}
N -820 280 -1120 280 {lab=outp}
N -780 380 -740 380 {lab=kb}
N -1080 -380 -680 -380 {lab=dp}
N -680 -380 -620 -380 {lab=dp}
N -680 -380 -680 -280 {lab=dp}
N -680 -280 -580 -280 {lab=dp}
N -580 -500 -580 -410 {lab=vdd}
N -580 -380 -560 -380 {lab=vdd}
N -560 -380 -560 -500 {lab=vdd}
N -580 -350 -580 -280 {lab=dp}
N -580 -280 -580 350 {lab=dp}
N -580 410 -580 500 {lab=vss}
N -580 380 -600 380 {lab=vss}
N -600 380 -600 500 {lab=vss}
N -540 380 -500 380 {lab=x1n}
N -200 -380 -40 -380 {lab=vbp}
N 0 -500 0 -410 {lab=vdd}
N 0 -380 20 -380 {lab=vdd}
N 20 -380 20 -500 {lab=vdd}
N 0 -350 0 280 {lab=kb}
N 0 280 0 350 {lab=kb}
N -80 280 0 280 {lab=kb}
N -80 280 -80 380 {lab=kb}
N -80 380 -40 380 {lab=kb}
N 0 410 0 500 {lab=vss}
N 0 380 20 380 {lab=vss}
N 20 380 20 500 {lab=vss}
N 540 380 500 380 {lab=x1p}
N 580 410 580 500 {lab=vss}
N 580 380 600 380 {lab=vss}
N 600 380 600 500 {lab=vss}
N 580 -500 580 -410 {lab=vdd}
N 580 -380 560 -380 {lab=vdd}
N 560 -380 560 -500 {lab=vdd}
N 580 -350 580 -280 {lab=dn}
N 580 -280 580 350 {lab=dn}
N 1080 -380 680 -380 {lab=dn}
N 680 -380 620 -380 {lab=dn}
N 680 -380 680 -280 {lab=dn}
N 680 -280 580 -280 {lab=dn}
N 780 380 740 380 {lab=kb}
N 820 410 820 500 {lab=vss}
N 820 380 840 380 {lab=vss}
N 840 380 840 500 {lab=vss}
N 820 350 820 280 {lab=outn}
N 820 280 1120 280 {lab=outn}
N 1120 410 1120 450 {lab=vsso_n}
N 1120 380 1100 380 {lab=vss}
N 1100 380 1100 500 {lab=vss}
N 2400 380 2250 380 {lab=x1n}
N 2250 380 1160 380 {lab=x1n}
N 1120 -500 1120 -410 {lab=vdd}
N 1120 -380 1140 -380 {lab=vdd}
N 1140 -380 1140 -500 {lab=vdd}
N 1120 -350 1120 -280 {lab=outn}
N 1120 -280 1120 -200 {lab=outn}
N 1120 -200 1120 280 {lab=outn}
N 1120 280 1120 350 {lab=outn}
N 1480 -450 1480 -410 {lab=vddi_n}
N 1480 -380 1460 -380 {lab=vdd}
N 1460 -380 1460 -500 {lab=vdd}
N 1480 -350 1480 -280 {lab=outn}
N 1480 -280 1120 -280 {lab=outn}
N 1520 -380 1560 -380 {lab=cm2}
N 1120 -200 1740 -200 {lab=outn}
N 1740 -200 1910 -200 {lab=outn}
N 1910 -200 2080 -200 {lab=outn}
N 2080 -200 2250 -200 {lab=outn}
N 2250 -200 2400 -200 {lab=outn}
N 1740 -200 1740 -90 {lab=outn}
N 1910 -200 1910 -90 {lab=outn}
N 2080 -200 2080 -90 {lab=outn}
N 2250 -200 2250 -90 {lab=outn}
N 1740 -30 1740 40 {lab=zn}
N 1910 -30 1910 40 {lab=zn}
N 2080 -30 2080 40 {lab=zn}
N 2250 -30 2250 40 {lab=zn}
N 2250 40 2080 40 {lab=zn}
N 2080 40 1910 40 {lab=zn}
N 1910 40 1740 40 {lab=zn}
N 2250 40 2250 130 {lab=zn}
N 2250 190 2250 380 {lab=x1n}
N 2270 160 2310 160 {lab=vss}
C {devices/iopin.sym} -2400 -500 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -2400 500 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/iopin.sym} -2400 380 0 1 {name=p3 lab=x1p sim_pinnumber=3}
C {devices/iopin.sym} 2400 380 0 0 {name=p4 lab=x1n sim_pinnumber=4}
C {devices/iopin.sym} -2400 -200 0 1 {name=p5 lab=outp sim_pinnumber=5}
C {devices/iopin.sym} 2400 -200 0 0 {name=p6 lab=outn sim_pinnumber=6}
C {devices/iopin.sym} -2400 -380 0 1 {name=p7 lab=cm2 sim_pinnumber=7}
C {devices/iopin.sym} -200 -380 0 1 {name=p8 lab=vbp sim_pinnumber=8}
C {devices/iopin.sym} -2400 440 0 1 {name=p9 lab=vsso_p sim_pinnumber=9}
C {devices/iopin.sym} 2400 440 0 0 {name=p10 lab=vsso_n sim_pinnumber=10}
C {devices/iopin.sym} -2400 -440 0 1 {name=p11 lab=vddi_p sim_pinnumber=11}
C {devices/iopin.sym} 2400 -440 0 0 {name=p12 lab=vddi_n sim_pinnumber=12}
C {devices/lab_pin.sym} -1120 450 0 0 {name=l13 sig_type=std_logic lab=vsso_p}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l14 sig_type=std_logic lab=vsso_n}
C {devices/lab_pin.sym} -1480 -450 0 0 {name=l15 sig_type=std_logic lab=vddi_p}
C {devices/lab_pin.sym} 1480 -450 0 1 {name=l16 sig_type=std_logic lab=vddi_n}
C {devices/lab_pin.sym} -2310 160 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2310 160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -740 380 0 1 {name=l3 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 740 380 0 0 {name=l4 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} -500 380 0 1 {name=l5 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 500 380 0 0 {name=l6 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1560 -380 0 1 {name=l7 sig_type=std_logic lab=cm2}
C {devices/lab_wire.sym} -780 -380 0 0 {name=l8 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 820 -380 0 0 {name=l9 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} -1820 40 0 0 {name=l10 sig_type=std_logic lab=zp}
C {devices/lab_wire.sym} 1820 40 0 0 {name=l11 sig_type=std_logic lab=zn}
C {devices/lab_wire.sym} 0 100 3 0 {name=l12 sig_type=std_logic lab=kb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -380 0 0 {name=XM9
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -380 0 1 {name=XM7
W=204
L=1
nf=51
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1140 380 0 0 {name=XM1
W=60
L=1
nf=12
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
C {sky130_fd_pr/nfet_01v8.sym} -800 380 0 1 {name=XM13
W=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -380 0 0 {name=XM5
W=108
L=1
nf=27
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 380 0 1 {name=XM3
W=30
L=1
nf=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -380 0 0 {name=XM11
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
C {sky130_fd_pr/nfet_01v8.sym} -20 380 0 0 {name=XM12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 1 {name=XM6
W=108
L=1
nf=27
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 380 0 0 {name=XM4
W=30
L=1
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=XM14
W=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -380 0 0 {name=XM8
W=204
L=1
nf=51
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 380 0 1 {name=XM2
W=60
L=1
nf=12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -380 0 1 {name=XM10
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -2250 -60 0 0 {name=XC1a
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2080 -60 0 0 {name=XC1b
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1910 -60 0 0 {name=XC1c
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1740 -60 0 0 {name=XC1d
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/res_high_po.sym} -2250 160 2 1 {name=XR1
W=2.85
L=5
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -60 0 1 {name=XC2a
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -60 0 1 {name=XC2b
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1910 -60 0 1 {name=XC2c
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -60 0 1 {name=XC2d
model=cap_mim_m3_1
W=23.5
L=23.5
MF=1
spiceprefix=""}
C {sky130_fd_pr/res_high_po.sym} 2250 160 2 0 {name=XR2
W=2.85
L=5
model=res_high_po
spiceprefix=""
mult=1}
