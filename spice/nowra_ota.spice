* nowra_ota: two-stage op-amp with its two common-mode loops
* x1/s1 and out/s2 are separate ports so a probe can sit between them.
.subckt nowra_ota vdd vss vgp vgn x1p x1n s1p s1n outp outn s2p s2n vbp vbpc vbn vbnc vref1 vcm
xstage1 vdd vss vgp vgn x1p x1n vbp vbpc vbn vbnc cm1 nowra_stage1
xstage2 vdd vss x1p x1n outp outn cm2 vbp nowra_stage2
xcmfb1 vdd vss s1p s1n vref1 cm1 vbp vbnc nowra_cmfb1
xcmfb2 vdd vss s2p s2n vcm cm2 vbp nowra_cmfb2
.ends nowra_ota
