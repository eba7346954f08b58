nowra-integrator offset bench: input-referred offset with reset open
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid=0
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset vgp vgn nowra_held
xload outp outn 0 nowra_load

.control
save vgp vgn
op

* The ramp stops where no current flows in the input resistors, that is with the pins at
* the virtual grounds, so the input that stops it is V(vgp, vgn) at the held DC point.
let offset_mv = 1000*(v(vgp) - v(vgn))
echo "offset_mv = $&offset_mv"
.endc
.end
