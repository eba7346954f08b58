* leaf cells and the extracted op-amp core, as signoff assembles them
.subckt nowra_bias vdd vss ibias vbp vbpc vbn vbnc vref1 vcm
.ends nowra_bias

.SUBCKT nowra_ota vdd vss vgp vgn x1p x1n s1p s1n outp outn s2p s2n vbp vbpc vbn vbnc vref1 vcm
.ends nowra_ota
