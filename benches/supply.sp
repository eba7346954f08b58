nowra-integrator supply bench: differential rejection of vdd ripple at 20 kHz and 1 MHz
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

* package in vdd and vss, ripple source in the vdd lead
vsup svdd 0 dc {vdd} ac 0
rpkgdd svdd ldd 0.5
lpkgdd ldd vdd 2n
rpkgss 0 lss 0.5
lpkgss lss vss 2n

xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 acd=1
xdut vdd vss ibias inp inn outp outn code3 code2 code1 code0 reset vgp vgn nowra_held
xload outp outn 0 nowra_load

.control
save vdd outp outn xdrive.sinp xdrive.sinn

* input gain. ngspice's ac lin 2 stops after its first point, so take three and skip the middle one
ac lin 3 20k 1meg
let hin = (v(outp) - v(outn))/(v(xdrive.sinp) - v(xdrive.sinn))
set inputplot = $curplot

* supply gain, input sources quiet
alter @v.xdrive.vinp[acmag] = 0
alter @v.xdrive.vinn[acmag] = 0
alter @vsup[acmag] = 1
ac lin 3 20k 1meg
let hsup = (v(outp) - v(outn))/v(vdd)

let psrr = db(abs({$inputplot}.hin)/abs(hsup))
let psrr_20k_db = psrr[0]
let psrr_1m_db = psrr[2]
echo "psrr_20k_db = $&psrr_20k_db"
echo "psrr_1m_db = $&psrr_1m_db"

* rejection curve for the datasheet, supply gain then input gain
ac dec 5 1k 10meg
let hsupcurve = (v(outp) - v(outn))/v(vdd)
set supplycurve = $curplot
alter @vsup[acmag] = 0
alter @v.xdrive.vinp[acmag] = 0.5
alter @v.xdrive.vinn[acmag] = 0.5
ac dec 5 1k 10meg
let hincurve = (v(outp) - v(outn))/(v(xdrive.sinp) - v(xdrive.sinn))
let psrr_curve = db(abs(hincurve)/abs({$supplycurve}.hsupcurve))
wrdata psrr_curve.dat psrr_curve
.endc
.end
