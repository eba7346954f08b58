nowra-integrator swing bench: op-amp gain drop at +-1 V differential output
.include ../spice/nowra_ota.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive acd=1
* open loop as in the openloop bench; the shift sources in the hold paths set V(outp,outn)
* to vshiftp - vshiftn while the inputs stay at the output common mode
xbias vdd 0 ibias vbp vbpc vbn vbnc vref1 vcm nowra_bias
xota vdd 0 vgp vgn x1p x1n x1p x1n outp outn outp outn vbp vbpc vbn vbnc vref1 vcm
+ 0 0 vdd vdd nowra_ota
xhold inp inn outp outn vgp vgn nowra_openloop_hold
xload outp outn 0 nowra_load

.control
save outp outn vgp vgn

* incremental gain at 1 Hz and the output level reached, -1 V to +1 V in 0.125 V steps
let levels = vector(17)*0.125 - 1
let reached = vector(17)
let gains = vector(17)
let index = 0
while index < 17
  let shiftp = levels[index]/2
  let shiftn = -shiftp
  alter v.xhold.vshiftp dc = $&shiftp
  alter v.xhold.vshiftn dc = $&shiftn
  op
  let reached[index] = v(outp) - v(outn)
  ac lin 1 1 1
  let gains[index] = abs((v(outp) - v(outn))/(v(vgp) - v(vgn)))
  let index = index + 1
end

* a level missed by more than 10 mV means the output clipped there
let miss = vecmax(abs(reached - levels))
if miss > 0.01
  echo "swing: output level missed by $&miss V, no gain drop"
else
  let drop = db(vecmax(gains)/gains)
  let gain_drop_db = max(drop[0], drop[16])
  echo "gain_drop_db = $&gain_drop_db"
end
.endc
.end
