nowra-integrator quiescent bench: output-stage current, injection and output level with reset closed
.include ../spice/nowra_ota.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid=0 treset=1
* the macro's four blocks at the top level, as in nowra_integrator, because signoff maps
* probes into an extracted cell only there
xbias vdd 0 ibias vbp vbpc vbn vbnc vref1 vcm nowra_bias
xota vdd 0 vgp vgn x1p x1n x1p x1n outp outn outp outn vbp vbpc vbn vbnc vref1 vcm nowra_ota
xrin inp inn vgp vgn 0 nowra_rin
xbank vgp vgn outp outn code3 code2 code1 code0 reset vdd 0 nowra_bank
xload outp outn 0 nowra_load

* Replicas of the output NMOS and the injection PMOS, on copies of the cell's own nets,
* because the devices of a drawn and extracted cell have no names to probe. In a mismatch
* sample x1p and x1n part by what the loop needs to balance the real output devices,
* while each replica draws its own threshold, so the figures take the mean of the two
* sides, which follows the x1 common mode that the first-stage loop holds.
ex1p rx1p 0 x1p 0 1
ex1n rx1n 0 x1n 0 1
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
ecm2 rcm2 0 xota.cm2 0 1
xnp routp rx1p 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12
xnn routn rx1n 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12
xip routp rcm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2
xin routn rcm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2

.control
save outp outn vdd @m.xnp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xin.msky130_fd_pr__pfet_01v8_lvt[id]
op

* design value of the output-stage current: 150 uA, three times the vref1 replica
let ioutp = @m.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let ioutn = @m.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
let iinjp = @m.xip.msky130_fd_pr__pfet_01v8_lvt[id]
let iinjn = @m.xin.msky130_fd_pr__pfet_01v8_lvt[id]
let iout_ua = 1e6*(ioutp + ioutn)/2
echo "iout_ua = $&iout_ua"
let iout_error_pct = 100*abs(iout_ua/150 - 1)
echo "iout_error_pct = $&iout_error_pct"
let inject_pct = 100*(iinjp + iinjn)/(ioutp + ioutn)
echo "inject_pct = $&inject_pct"

* output common mode against vdd/2
let cm_error_mv = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
