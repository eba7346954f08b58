nowra-integrator quiescent bench: output-stage current, injection and output level with reset closed
.include ../spice/nowra_ota.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid=0 treset=1
* the macro's four blocks at the top level, as in nowra_integrator, because signoff maps
* probes into an extracted cell only there
xbias vdd 0 ibias vbp vbpc vbn vbnc vref1 vcm nowra_bias
xota vdd 0 vgp vgn x1p x1n x1p x1n outp outn outp outn vbp vbpc vbn vbnc vref1 vcm
+ vssop vsson vddip vddin nowra_ota
xrin inp inn vgp vgn 0 nowra_rin
xbank vgp vgn outp outn code3 code2 code1 code0 reset vdd 0 nowra_bank
xload outp outn 0 nowra_load

* the real output NMOS and injection PMOS currents, through their own source ports
voutp vssop 0 dc 0
voutn vsson 0 dc 0
vinjp vdd vddip dc 0
vinjn vdd vddin dc 0

.control
save outp outn vdd x1p x1n vref1 vcm i(voutp) i(voutn) i(vinjp) i(vinjn)
tran 20n 21u

* mean over the last microsecond, 150 uA design value per side
meas tran ioutp avg i(voutp) from=20u to=21u
meas tran ioutn avg i(voutn) from=20u to=21u
meas tran iinjp avg i(vinjp) from=20u to=21u
meas tran iinjn avg i(vinjn) from=20u to=21u
let cmdev = (v(outp) + v(outn))/2 - v(vdd)/2
meas tran cm avg cmdev from=20u to=21u

let x1cmdev = (v(x1p) + v(x1n))/2 - v(vref1)
let x1dmdev = v(x1p) - v(x1n)
let vcmdev = v(vcm) - v(vdd)/2
meas tran x1cm avg x1cmdev from=20u to=21u
meas tran x1dm avg x1dmdev from=20u to=21u
meas tran vref1_v avg v(vref1) from=20u to=21u
meas tran vcm_v avg vcmdev from=20u to=21u
let x1cm_mv = 1000*x1cm
let x1dm_mv = 1000*x1dm
let vcm_mv = 1000*vcm_v
echo "x1 common mode $&x1cm_mv mV from vref1 ($&vref1_v V), x1 differential $&x1dm_mv mV, vcm $&vcm_mv mV from vdd/2"
let ioutp_ua = 1e6*ioutp
let ioutn_ua = 1e6*ioutn
let iinjp_ua = 1e6*iinjp
let iinjn_ua = 1e6*iinjn
echo "output NMOS $&ioutp_ua uA (p), $&ioutn_ua uA (n); injection $&iinjp_ua uA (p), $&iinjn_ua uA (n)"
let iout_error_pct = 100*max(abs(ioutp/150e-6 - 1), abs(ioutn/150e-6 - 1))
echo "iout_error_pct = $&iout_error_pct"
let inject_pct = 100*max(iinjp/ioutp, iinjn/ioutn)
echo "inject_pct = $&inject_pct"
let cm_error_mv = 1000*abs(cm)
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
