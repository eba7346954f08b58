v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nowra_rin: input resistors} 0 -270 0 0 0.5 0.5 {}
T {12 kohm, 8kTR noise of the
pair is 20 nV/rtHz} 300 -130 0 0 0.25 0.25 {}
T {matches R1} 300 110 0 0 0.25 0.25 {}
N 0 -160 200 -160 {lab=inp}
N 200 -160 200 -130 {lab=inp}
N 200 -70 200 -40 {lab=vgp}
N 200 -40 440 -40 {lab=vgp}
N 0 160 200 160 {lab=inn}
N 200 160 200 130 {lab=inn}
N 200 70 200 40 {lab=vgn}
N 200 40 440 40 {lab=vgn}
N 0 0 120 0 {lab=vss}
N 120 -100 120 0 {lab=vss}
N 120 0 120 100 {lab=vss}
N 120 -100 180 -100 {lab=vss}
N 120 100 180 100 {lab=vss}
C {devices/iopin.sym} 0 -160 0 1 {name=p1 lab=inp sim_pinnumber=1}
C {devices/iopin.sym} 0 160 0 1 {name=p2 lab=inn sim_pinnumber=2}
C {devices/iopin.sym} 440 -40 0 0 {name=p3 lab=vgp sim_pinnumber=3}
C {devices/iopin.sym} 440 40 0 0 {name=p4 lab=vgn sim_pinnumber=4}
C {devices/iopin.sym} 0 0 0 1 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/res_high_po.sym} 200 -100 2 1 {name=XR1
W=1.41
L=50.9
model=res_high_po
spiceprefix=""
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=XR2
W=1.41
L=50.9
model=res_high_po
spiceprefix=""
mult=1}
