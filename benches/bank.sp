nowra-integrator bank bench: time constant at every code, switch on-resistance
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include fixture.spice

vsup vdd 0 {vdd}
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=0 acd=1
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset vgp vgn nowra_held
xload outp outn 0 nowra_load

.control
save vdd outp outn vgp vgn xdut.xcore.xbank.tp3 xdut.xcore.xbank.tp2 xdut.xcore.xbank.tp1 xdut.xcore.xbank.tp0
+ xdut.xcore.xbank.tn3 xdut.xcore.xbank.tn2 xdut.xcore.xbank.tn1 xdut.xcore.xbank.tn0 xdut.xcore.xbank.rp xdut.xcore.xbank.rn
op
let supplyv = v(vdd)
set supply = "$&supplyv"
set stepmax = 0
set previous = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = $supply*floor($code/8)
  let level2 = $supply*(floor($code/4) - 2*floor($code/8))
  let level1 = $supply*(floor($code/2) - 2*floor($code/4))
  let level0 = $supply*($code - 2*floor($code/2))
  alter @v.xdrive.vcode3[dc] = $&level3
  alter @v.xdrive.vcode2[dc] = $&level2
  alter @v.xdrive.vcode1[dc] = $&level1
  alter @v.xdrive.vcode0[dc] = $&level0
  ac lin 1 100k 100k
  let tau = 1/(2*pi*100e3*abs(v(outp) - v(outn)))
  if $code = 0
    let tau_code0_ns = tau*1e9
    echo "tau_code0_ns = $&tau_code0_ns"
  end
  if $code = 15
    let tau_code15_ns = tau*1e9
    echo "tau_code15_ns = $&tau_code15_ns"
  end
  * a falling step counts as much as a rising one
  if $code > 0
    let step = 100*abs(tau - $previous)/$previous
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  set previous = "$&tau"
end
echo "step_pct = $stepmax"

* switch on-resistance at code 15, from the plate current at 100 kHz
* (nominal 0.85 pF plate); reset path from its 1 kohm resistor
let wcu = 2*pi*100e3*0.85e-12
let ron_p3_ohm = abs(v(xdut.xcore.xbank.tp3) - v(vgp))/(8*wcu*abs(v(outp) - v(xdut.xcore.xbank.tp3)))
let ron_p2_ohm = abs(v(xdut.xcore.xbank.tp2) - v(vgp))/(4*wcu*abs(v(outp) - v(xdut.xcore.xbank.tp2)))
let ron_p1_ohm = abs(v(xdut.xcore.xbank.tp1) - v(vgp))/(2*wcu*abs(v(outp) - v(xdut.xcore.xbank.tp1)))
let ron_p0_ohm = abs(v(xdut.xcore.xbank.tp0) - v(vgp))/(wcu*abs(v(outp) - v(xdut.xcore.xbank.tp0)))
let ron_n3_ohm = abs(v(xdut.xcore.xbank.tn3) - v(vgn))/(8*wcu*abs(v(outn) - v(xdut.xcore.xbank.tn3)))
let ron_n2_ohm = abs(v(xdut.xcore.xbank.tn2) - v(vgn))/(4*wcu*abs(v(outn) - v(xdut.xcore.xbank.tn2)))
let ron_n1_ohm = abs(v(xdut.xcore.xbank.tn1) - v(vgn))/(2*wcu*abs(v(outn) - v(xdut.xcore.xbank.tn1)))
let ron_n0_ohm = abs(v(xdut.xcore.xbank.tn0) - v(vgn))/(wcu*abs(v(outn) - v(xdut.xcore.xbank.tn0)))
echo "ron_p3_ohm = $&ron_p3_ohm"
echo "ron_p2_ohm = $&ron_p2_ohm"
echo "ron_p1_ohm = $&ron_p1_ohm"
echo "ron_p0_ohm = $&ron_p0_ohm"
echo "ron_n3_ohm = $&ron_n3_ohm"
echo "ron_n2_ohm = $&ron_n2_ohm"
echo "ron_n1_ohm = $&ron_n1_ohm"
echo "ron_n0_ohm = $&ron_n0_ohm"

alter @v.xdrive.vreset[pwl] = [ 0 $supply 1 $supply ]
ac lin 1 100k 100k
let ron_reset_p_ohm = 1e3*abs(v(xdut.xcore.xbank.rp) - v(vgp))/abs(v(outp) - v(xdut.xcore.xbank.rp))
let ron_reset_n_ohm = 1e3*abs(v(xdut.xcore.xbank.rn) - v(vgn))/abs(v(outn) - v(xdut.xcore.xbank.rn))
echo "ron_reset_p_ohm = $&ron_reset_p_ohm"
echo "ron_reset_n_ohm = $&ron_reset_n_ohm"
.endc
.end
