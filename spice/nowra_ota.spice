* nowra_ota: two-stage op-amp with its two common-mode loops
* x1/s1 and out/s2 are separate ports so a probe can sit between them. The output NMOS
* sources (vsso) and the injection PMOS sources (vddi) have their own ports, so a bench can
* read the real devices' currents; the macro ties them to vss and vdd.
.subckt nowra_ota vdd vss vgp vgn x1p x1n s1p s1n outp outn s2p s2n vbp vbpc vbn vbnc vref1 vcm
+ vsso_p vsso_n vddi_p vddi_n
xstage1 vdd vss vgp vgn x1p x1n vbp vbpc vbn vbnc cm1 nowra_stage1
xstage2 vdd vss x1p x1n outp outn cm2 vbp vsso_p vsso_n vddi_p vddi_n nowra_stage2
xcmfb1 vdd vss s1p s1n vref1 cm1 vbp vbnc nowra_cmfb1
xcmfb2 vdd vss s2p s2n vcm cm2 vbp nowra_cmfb2
.ends nowra_ota
