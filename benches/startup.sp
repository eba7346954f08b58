nowra-integrator startup bench: settling after a supply and bias ramp
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

* Reset stays closed for the whole run. Released, the op-amp's own offset
* would ramp the output of a mismatch sample and nothing would settle.
vsup vdd 0 pwl(0 0 10u {vdd})
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 treset=1 tramp=10u
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset nowra_integrator
xload outp outn 0 nowra_load

.control
save outp outn xdut.x1p xdut.x1n

* Final values from the operating point at full supply and bias. The end of
* the transient is no reference, because a common mode can still creep there.
let ramp = @vsup[pwl]
let bias_ramp = @i.xdrive.ibias[pwl]
let supply_full = ramp[3]
let bias_full = bias_ramp[3]
set supply_full = "$&supply_full"
set bias_full = "$&bias_full"
alter @vsup[pwl] = [ 0 $supply_full 1 $supply_full ]
alter @i.xdrive.ibias[pwl] = [ 0 $bias_full 1 $bias_full ]
op
let final_out = (v(outp) + v(outn))/2
let final_x1 = (v(xdut.x1p) + v(xdut.x1n))/2
set final_out = "$&final_out"
set final_x1 = "$&final_x1"
echo "operating point: output common mode $final_out V, x1 common mode $final_x1 V"

* ramp from zero
alter @vsup[pwl] = [ 0 0 10e-6 $supply_full ]
alter @i.xdrive.ibias[pwl] = [ 0 0 10e-6 $bias_full ]
tran 10n 100u 0 20n

* out of bounds: a common mode more than 10 mV from its final value, or 5 mV differential
let cmout = (v(outp) + v(outn))/2
let cmx1 = (v(xdut.x1p) + v(xdut.x1n))/2
let away = (abs(cmout - $final_out) gt 0.01) + (abs(cmx1 - $final_x1) gt 0.01) + (abs(v(outp) - v(outn)) ge 0.005)
let tlast = vecmax(time*(away gt 0))
echo "last sample out of bounds at $&tlast s"

* settled only if the last 10 us are in bounds
if tlast > 90e-6
  echo "startup: not settled after 90 us, no settling time"
else
  let settle_us = 1e6*max(tlast - 10e-6, 0)
  echo "settle_us = $&settle_us"
end
.endc
.end
