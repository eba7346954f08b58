nowra-integrator integrate bench: nowra_ctrl releases reset into a +100 mV step
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include ../build/ctrl/nowra_ctrl.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include fixture.spice

.csparam half = {vdd/2}

vsup vdd 0 {vdd}
xdrive ibias inp inn unused3 unused2 unused1 unused0 unused_reset nowra_drive vid=0.1
xctrl_drive clk rst_n reset_req code_in3 code_in2 code_in1 code_in0 nowra_ctrl_drive code=6 trelease=0.5u
xctrl vdd 0 clk rst_n reset_req code_in3 code_in2 code_in1 code_in0 reset code3 code2 code1 code0 nowra_ctrl
xdut vdd 0 ibias inp inn outp outn code3 code2 code1 code0 reset nowra_integrator
xload outp outn 0 nowra_load

.control
save outp outn clk reset_req reset code3 code2 code1 code0

* 2 ns steps keep the run near a minute with nowra_ctrl's transistors in it. The ramp
* is smooth between clock edges, and the step is cut at every edge anyway.
tran 2n 4.5u
let vd = v(outp) - v(outn)

* reset must still be high one clock after reset_req falls and low after the second edge
meas tran req_fall when v(reset_req)=$&half fall=1
meas tran edge1 when v(clk)=$&half rise=1 td=$&req_fall
meas tran edge2 when v(clk)=$&half rise=2 td=$&req_fall
let one_clock = req_fall + edge2 - edge1
let after_second = edge2 + 0.5*(edge2 - edge1)
meas tran reset_held find v(reset) at=$&one_clock
meas tran reset_after find v(reset) at=$&after_second
let code_level = v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)
meas tran code_bits find code_level at=$&after_second
meas tran release when v(reset)=$&half fall=1
let released = (reset_held gt half) * (reset_after lt half) * (release gt edge2)
let loaded6 = abs(code_bits/(2*half) - 6) lt 0.1

* +100 mV must ramp V(outp,outn) down, so only falling crossings of negative levels count
meas tran int_t1 when vd=-0.1 fall=1 td=$&release
meas tran int_t5 when vd=-0.5 fall=1 td=$&release
meas tran int_t9 when vd=-0.9 fall=1 td=$&release
meas tran int_t10 when vd=-1.0 fall=1 td=$&release

* straight line through the 0.1 V and 0.9 V crossings, deviation up to 1.0 V
wrdata ramp_code6.dat vd
let line = -0.1 - 0.8*(time - int_t1)/(int_t9 - int_t1)
let window = (time ge int_t1) * (time le int_t10)
let deviation = abs(vd - line)*window
let nonlinearity_pct = vecmax(deviation)/0.8*100

let tau = 0.1*(int_t5 - int_t1)/0.4
let tau_ns = tau*1e9
if released * loaded6
  echo "tau_ns = $&tau_ns"
  echo "nonlinearity_pct = $&nonlinearity_pct"
else
  echo "nowra_ctrl did not release reset on the second clock edge with code 6 loaded"
end

* the same ramp at code 0, where the idle plates swing furthest from the virtual ground.
* code_in goes to 0, and the flops load it while reset is held.
let zero = 0
alter @v.xctrl_drive.vcode_in2[dc] = $&zero
alter @v.xctrl_drive.vcode_in1[dc] = $&zero
tran 2n 4u
let vd0 = v(outp) - v(outn)

meas tran zero_req_fall when v(reset_req)=$&half fall=1
meas tran zero_edge1 when v(clk)=$&half rise=1 td=$&zero_req_fall
meas tran zero_edge2 when v(clk)=$&half rise=2 td=$&zero_req_fall
let zero_one_clock = zero_req_fall + zero_edge2 - zero_edge1
let zero_after_second = zero_edge2 + 0.5*(zero_edge2 - zero_edge1)
meas tran zero_reset_held find v(reset) at=$&zero_one_clock
meas tran zero_reset_after find v(reset) at=$&zero_after_second
let zero_code_level = v(code3)*8 + v(code2)*4 + v(code1)*2 + v(code0)
meas tran zero_code_bits find zero_code_level at=$&zero_after_second
meas tran zero_release when v(reset)=$&half fall=1
let zero_released = (zero_reset_held gt half) * (zero_reset_after lt half) * (zero_release gt zero_edge2)
let loaded0 = abs(zero_code_bits/(2*half)) lt 0.1

meas tran zero_t1 when vd0=-0.1 fall=1 td=$&zero_release
meas tran zero_t9 when vd0=-0.9 fall=1 td=$&zero_release
meas tran zero_t10 when vd0=-1.0 fall=1 td=$&zero_release
let line0 = -0.1 - 0.8*(time - zero_t1)/(zero_t9 - zero_t1)
let window0 = (time ge zero_t1) * (time le zero_t10)
let deviation0 = abs(vd0 - line0)*window0
let nonlinearity_code0_pct = vecmax(deviation0)/0.8*100
if zero_released * loaded0
  echo "nonlinearity_pct = $&nonlinearity_code0_pct"
  echo "nonlinearity_code0_pct = $&nonlinearity_code0_pct"
else
  echo "nowra_ctrl did not release reset on the second clock edge with code 0 loaded"
end
.endc
.end
