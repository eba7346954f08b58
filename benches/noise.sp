nowra-integrator noise bench: input-referred differential noise at 10 kHz
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias srcp srcn code3 code2 code1 code0 reset nowra_drive code=6
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset vgp vgn nowra_held
xload outp outn 0 nowra_load

* .noise takes one input source, so vdiff drives both inputs as +-1/2 through controlled sources after the 50 ohm
vdiff diff 0 dc 0 ac 1
ebalp inp srcp diff 0 0.5
ebaln inn srcn diff 0 -0.5

.control
save inoise_spectrum
noise v(outp, outn) vdiff lin 1 10k 10k
setplot noise1
let vn_10k_nv = inoise_spectrum*1e9
echo "vn_10k_nv = $&vn_10k_nv"

* density curve for the datasheet; a swept .noise also writes an integrated plot, which
* needs inoise_total saved, and becomes the current plot
save inoise_spectrum inoise_total
noise v(outp, outn) vdiff dec 5 10 1meg
setplot previous
wrdata noise_density.dat inoise_spectrum
.endc
.end
