* leaf cells only: names that only resemble the op-amp core
.subckt nowra_bias vdd vss ibias vbp vbpc vbn vbnc vref1 vcm
.ends nowra_bias

**.subckt nowra_ota vdd vss vgp vgn
.subckt nowra_ota_tail vdd vss tail
xota vdd vss tail nowra_ota
.ends nowra_ota_tail
