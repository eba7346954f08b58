* nowra_integrator: the macro, and the same circuit with its loop pairs apart

* pairs apart, for the loop benches: oa/s2/fb and x1/s1 are joined in nowra_integrator
.subckt nowra_integrator_open vdd vss ibias inp inn code3 code2 code1 code0 reset
+ oap oan s2p s2n fbp fbn x1p x1n s1p s1n vgp vgn
xbias vdd vss ibias vbp vbpc vbn vbnc vref1 vcm nowra_bias
xota vdd vss vgp vgn x1p x1n s1p s1n oap oan s2p s2n vbp vbpc vbn vbnc vref1 vcm
+ vss vss vdd vdd nowra_ota
xrin inp inn vgp vgn vss nowra_rin
xbank vgp vgn fbp fbn code3 code2 code1 code0 reset vdd vss nowra_bank
.ends nowra_integrator_open

* macro
.subckt nowra_integrator vdd vss ibias inp inn outp outn code3 code2 code1 code0 reset
xcore vdd vss ibias inp inn code3 code2 code1 code0 reset
+ outp outn outp outn outp outn x1p x1n x1p x1n vgp vgn nowra_integrator_open
.ends nowra_integrator
