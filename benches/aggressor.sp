nowra-integrator aggressor bench: 64 clocked flip-flops beside the integrator on one package supply
.include ../spice/nowra_ota.spice
.include ../spice/nowra_integrator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include fixture.spice

.param vstep=0.01 fclk=6.144meg
.csparam step_v = {vstep}
.csparam clock_hz = {fclk}
.csparam vdd_half = {vdd/2}

* KLU factors the 20000 equations of the logic's transistors about eight times faster.
* At the default reltol the two runs' different time steps alone leave about 10 uV
* between their outputs, and 1e-4 brings that under 1 uV.
.options klu reltol=1e-4

* two bits of a ring shift register. Bit 0 resets to 0 and bit 1 sets to 1, so every
* neighbour is opposite and each flop takes its own inverse on every edge, through a
* maj3 that loads the ring like an adder's carry.
.subckt aggressor_pair clk rst_n left q0 q1 right vdd vss
xflop0 clk d0 rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xflop1 clk d1 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__dfstp_1
xcarry0 left q0 q1 vss vss vdd vdd d0 sky130_fd_sc_hd__maj3_1
xcarry1 q0 q1 right vss vss vdd vdd d1 sky130_fd_sc_hd__maj3_1
.ends aggressor_pair

* package in vdd and vss, one supply
vsup svdd 0 dc {vdd}
rpkgdd svdd ldd 0.5
lpkgdd ldd vdd 2n
rpkgss 0 lss 0.5
lpkgss lss vss 2n

* integrator ramping at code 6 from 0.2 us
xdrive ibias inp inn code3 code2 code1 code0 reset nowra_drive code=6 vid={vstep} treset=0.2u
xdut vdd vss ibias inp inn outp outn code3 code2 code1 code0 reset nowra_integrator
xload outp outn 0 nowra_load

* decimation logic: clock with 1 ns edges into eight clock buffers, each on eight flops,
* reset released at 20 ns
vclk sclk 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk - 1n} {1/fclk})
rclk sclk clk 50
vrst_n srst_n 0 pwl(0 0 20n 0 21n {vdd})
rrst_n srst_n rst_n 1k

xbuf0 clk vss vss vdd vdd clk0 sky130_fd_sc_hd__clkbuf_4
xbuf1 clk vss vss vdd vdd clk1 sky130_fd_sc_hd__clkbuf_4
xbuf2 clk vss vss vdd vdd clk2 sky130_fd_sc_hd__clkbuf_4
xbuf3 clk vss vss vdd vdd clk3 sky130_fd_sc_hd__clkbuf_4
xbuf4 clk vss vss vdd vdd clk4 sky130_fd_sc_hd__clkbuf_4
xbuf5 clk vss vss vdd vdd clk5 sky130_fd_sc_hd__clkbuf_4
xbuf6 clk vss vss vdd vdd clk6 sky130_fd_sc_hd__clkbuf_4
xbuf7 clk vss vss vdd vdd clk7 sky130_fd_sc_hd__clkbuf_4

xpair0 clk0 rst_n b63 b0 b1 b2 vdd vss aggressor_pair
xpair1 clk0 rst_n b1 b2 b3 b4 vdd vss aggressor_pair
xpair2 clk0 rst_n b3 b4 b5 b6 vdd vss aggressor_pair
xpair3 clk0 rst_n b5 b6 b7 b8 vdd vss aggressor_pair
xpair4 clk1 rst_n b7 b8 b9 b10 vdd vss aggressor_pair
xpair5 clk1 rst_n b9 b10 b11 b12 vdd vss aggressor_pair
xpair6 clk1 rst_n b11 b12 b13 b14 vdd vss aggressor_pair
xpair7 clk1 rst_n b13 b14 b15 b16 vdd vss aggressor_pair
xpair8 clk2 rst_n b15 b16 b17 b18 vdd vss aggressor_pair
xpair9 clk2 rst_n b17 b18 b19 b20 vdd vss aggressor_pair
xpair10 clk2 rst_n b19 b20 b21 b22 vdd vss aggressor_pair
xpair11 clk2 rst_n b21 b22 b23 b24 vdd vss aggressor_pair
xpair12 clk3 rst_n b23 b24 b25 b26 vdd vss aggressor_pair
xpair13 clk3 rst_n b25 b26 b27 b28 vdd vss aggressor_pair
xpair14 clk3 rst_n b27 b28 b29 b30 vdd vss aggressor_pair
xpair15 clk3 rst_n b29 b30 b31 b32 vdd vss aggressor_pair
xpair16 clk4 rst_n b31 b32 b33 b34 vdd vss aggressor_pair
xpair17 clk4 rst_n b33 b34 b35 b36 vdd vss aggressor_pair
xpair18 clk4 rst_n b35 b36 b37 b38 vdd vss aggressor_pair
xpair19 clk4 rst_n b37 b38 b39 b40 vdd vss aggressor_pair
xpair20 clk5 rst_n b39 b40 b41 b42 vdd vss aggressor_pair
xpair21 clk5 rst_n b41 b42 b43 b44 vdd vss aggressor_pair
xpair22 clk5 rst_n b43 b44 b45 b46 vdd vss aggressor_pair
xpair23 clk5 rst_n b45 b46 b47 b48 vdd vss aggressor_pair
xpair24 clk6 rst_n b47 b48 b49 b50 vdd vss aggressor_pair
xpair25 clk6 rst_n b49 b50 b51 b52 vdd vss aggressor_pair
xpair26 clk6 rst_n b51 b52 b53 b54 vdd vss aggressor_pair
xpair27 clk6 rst_n b53 b54 b55 b56 vdd vss aggressor_pair
xpair28 clk7 rst_n b55 b56 b57 b58 vdd vss aggressor_pair
xpair29 clk7 rst_n b57 b58 b59 b60 vdd vss aggressor_pair
xpair30 clk7 rst_n b59 b60 b61 b62 vdd vss aggressor_pair
xpair31 clk7 rst_n b61 b62 b63 b0 vdd vss aggressor_pair

.control
save outp outn b0 b1

* the quantiser samples 1 ns before each rising clock edge: six edges from 0.41 us.
* At ff_1v98_m20c the error rose for about 1 us after the release and then held level
* (1.46, 1.43 and 1.40 uV at edges 7 to 9), so the run stops after edge 7.
let first_edge = 2
let last_edge = 7
let tfirst = (first_edge + 0.5)/clock_hz - 1n
let tlast = (last_edge + 0.5)/clock_hz - 1n

* logic clocking
tran 1n 1.225u 0 5n
set clocked_run = $curplot
let vd = v(outp) - v(outn)
let clocked_swing = vecmax(v(b0)) - vecmin(v(b0))
meas tran clocked_first find vd at=$&tfirst
meas tran clocked_last find vd at=$&tlast
linearize vd
set clocked_grid = $curplot

* logic idle, clock held low
alter @vclk[pulse] = [ 0 0 0 1n 1n 1n 1 ]
tran 1n 1.225u 0 5n
set idle_run = $curplot
let vd = v(outp) - v(outn)
let idle_swing = vecmax(v(b0)) - vecmin(v(b0)) + vecmax(v(b1)) - vecmin(v(b1))
let idle_b1_low = vecmin(v(b1))
meas tran idle_first find vd at=$&tfirst
meas tran idle_last find vd at=$&tlast
linearize vd

* the 1 ns grid point 1 ns before each edge
let phase = time*clock_hz - floor(time*clock_hz)
let before_edge = (phase ge 0.5 - 1.5n*clock_hz) * (phase lt 0.5 - 0.5n*clock_hz)
let window = (time ge tfirst - 0.5n) * (time le tlast + 0.5n)
let sampled = before_edge*window
* the count comes from a mean, so it is compared to within half a sample
let sample_count = mean(sampled)*length(sampled)
let error = abs({$clocked_grid}.vd - vd)*sampled

* both ramps fall, and only the clocked logic toggles
let falling = ({$clocked_run}.clocked_first gt {$clocked_run}.clocked_last) * ({$idle_run}.idle_first gt {$idle_run}.idle_last)
let toggled = ({$clocked_run}.clocked_swing gt vdd_half) * ({$idle_run}.idle_swing lt 0.1*vdd_half) * ({$idle_run}.idle_b1_low gt vdd_half)

* input-referred through the integrator's gain over one clock, T/tau, with tau from the idle ramp
let tau = step_v*(tlast - tfirst)/({$idle_run}.idle_first - {$idle_run}.idle_last)
if falling * toggled * (abs(sample_count - (last_edge - first_edge + 1)) lt 0.5)
  let aggressor_output_error_uv = vecmax(error)*1e6
  let aggressor_input_error_uv = aggressor_output_error_uv*tau*clock_hz
  echo "aggressor_output_error_uv = $&aggressor_output_error_uv"
  echo "aggressor_input_error_uv = $&aggressor_input_error_uv"
else
  echo "aggressor bench not valid: falling ramp $&falling, logic toggling only when clocked $&toggled, $&sample_count samples"
end
.endc
.end
