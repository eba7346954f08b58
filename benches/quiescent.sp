nowra-integrator quiescent bench: output-stage current, injection and output level with reset closed
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid=0 treset=1
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset nowra_integrator
xload outp outn 0 nowra_load

* Replicas of the output NMOS and the injection PMOS, on copies of the cell's own nets,
* because the devices of a drawn and extracted cell have no names to probe. In a mismatch
* sample a replica draws its own threshold, so it gives a current of the same spread as
* the real device's rather than that device's own value.
ex1p rx1p 0 xdut.x1p 0 1
ex1n rx1n 0 xdut.x1n 0 1
eoutp routp 0 outp 0 1
eoutn routn 0 outn 0 1
ecm2 rcm2 0 xdut.xcore.xota.cm2 0 1
xnp routp rx1p 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12
xnn routn rx1n 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=0.5 nf=12
xip routp rcm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2
xin routn rcm2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2

.control
save outp outn vdd @m.xnp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xip.msky130_fd_pr__pfet_01v8_lvt[id] @m.xin.msky130_fd_pr__pfet_01v8_lvt[id]
op

* design value of the output-stage current: 150 uA, six times the vref1 replica
let ioutp = @m.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
let ioutn = @m.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
let iinjp = @m.xip.msky130_fd_pr__pfet_01v8_lvt[id]
let iinjn = @m.xin.msky130_fd_pr__pfet_01v8_lvt[id]
let iout_p_ua = 1e6*ioutp
let iout_n_ua = 1e6*ioutn
echo "iout_ua = $&iout_p_ua"
echo "iout_ua = $&iout_n_ua"
let error_p = 100*abs(ioutp/150e-6 - 1)
let error_n = 100*abs(ioutn/150e-6 - 1)
echo "iout_error_pct = $&error_p"
echo "iout_error_pct = $&error_n"
let share_p = 100*iinjp/ioutp
let share_n = 100*iinjn/ioutn
echo "inject_pct = $&share_p"
echo "inject_pct = $&share_n"

* output common mode against vdd/2
let cm_error_mv = 1000*abs((v(outp) + v(outn))/2 - v(vdd)/2)
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
