nowra-integrator offset bench: input-referred offset with reset closed
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid=0 treset=1
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset nowra_integrator
xload outp outn 0 nowra_load

.control
save vdd outp outn

* zero input
op
let supplyv = v(vdd)
let zero_out = v(outp) - v(outn)
set supply = "$&supplyv"
set vout_zero = "$&zero_out"

* closed-reset gain from a known 20 mV differential input
set probe = 0.02
let inp_level = $supply/2 + $probe/2
let inn_level = $supply/2 - $probe/2
alter @v.xdrive.vinp[dc] = $&inp_level
alter @v.xdrive.vinn[dc] = $&inn_level
op
let gain = (v(outp) - v(outn) - ($vout_zero))/$probe

* The reset path makes an inverting amplifier of about -0.12, so the input
* offset is about nine times the op-amp's own. That one is printed for reference only.
let opamp_mv = 1000*($vout_zero)/(1 - gain)
echo "closed-reset gain $&gain, output $vout_zero V, op-amp offset $&opamp_mv mV"

if abs(gain) < 1e-3
  echo "offset: closed-reset gain $&gain is too small to refer the output to the input"
else
  let offset_mv = -1000*($vout_zero)/gain
  echo "offset_mv = $&offset_mv"
end
.endc
.end
