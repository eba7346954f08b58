# nowra-integrator

nowra-integrator is the first integrator of a continuous-time delta-sigma audio ADC, a hard macro on SKY130 for a 1.8 V codec. It is a fully differential active-RC integrator whose time constant is trimmed in production to 250 ns, so its unity-gain frequency is 637 kHz. A two-stage op-amp with a separate common-mode loop for each stage drives a 4-bit bank of MIM capacitors from each output back to its virtual ground, and 12 kohm poly resistors bring the input in. nowra_ctrl, a small block of standard cells, releases reset on the modulator's clock and holds the trim code while the integrator runs. A real-number model in SystemVerilog stands in for the transistors in chip simulations.

```
                  ibias 10 uA
                      |
                 +-----------+  vbp vbpc vbn vbnc vref1 vcm
                 | nowra_bias|--------------------------------+
                 +-----------+                                |
          +------+  vgp   +---------------------------------+ |
  inp ----| Rin  |--------|                                 |-+
          +------+        | nowra_ota                       |---+--- outp
          +------+  vgn   |  stage1 (folded cascode, PMOS)  |   |
  inn ----| Rin  |--------|  stage2 (class AB, Miller)      |---|-+- outn
          +------+   |    |  cmfb1: x1 to vref1             |   | |
                     |    |  cmfb2: outputs to vdd/2        |   | |
                     |    +---------------------------------+   | |
                     +---- nowra_bank: (18 + code) x 0.85 pF ---+-+  (each side)
                             reset switch, 1 kohm
  clk, rst_n,      +------------+  reset, code[3:0]
  reset_req,   ----| nowra_ctrl |------------------> bank
  code_in[3:0]     +------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ibias | input | 10 uA into the pin, into an NMOS diode to vss |
| inp, inn | input | differential input through the 12 kohm input resistors, common mode vdd/2 |
| outp, outn | output | differential output, common mode vdd/2, up to 2 pF per side |
| code3..code0 | input | bank code, 0 to 15, CMOS levels, from nowra_ctrl in normal use |
| reset | input | high closes a 1 kohm path across each side's bank, from nowra_ctrl in normal use |

nowra_ctrl is delivered as synthesisable SystemVerilog (rtl/nowra_ctrl.sv) and is placed with the chip's logic.

| Pin | Direction | Function |
|---|---|---|
| clk | input | modulator clock, 6.144 MHz |
| rst_n | input | chip reset, active low, asynchronous |
| reset_req | input | holds the integrator in reset while high, asynchronous |
| code_in[3:0] | input | trim code from the chip's fuses or registers, synchronous to clk |
| reset | output | to the macro's reset pin |
| code[3:0] | output | to the macro's code pins |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 V to 1.98 V |
| Temperature | -20 C to 85 C |
| Bias current | 10 uA, from a source of 10 Mohm or more |
| Input common mode | vdd/2 |
| Load | up to 2 pF per output side |
| Clock of nowra_ctrl | 6.144 MHz |

## Operation

The integrator's polarity is fixed: with v(inp) > v(inn) the differential output ramps down,

    d(V(outp) - V(outn))/dt = -(V(inp) - V(inn))/tau,   tau = Rin (18 + code) Cu

with Rin = 12 kohm and Cu = 0.85 pF at typical, plus about 1.6% from the op-amp's finite bandwidth. The modulator's feedback DAC must be wired for this sign. Each code step adds one unit plate per side, so a step moves tau by 4% to 5.5%. Plates of a clear bit are held at the output by a weak transmission gate, so they carry no charge, and the well of each bank switch is tied to the virtual ground only while the switch is on, so no junction forward-biases at full swing.

The op-amp's first-stage loop holds the class-AB gate level at vref1, the gate voltage of a replica of the output NMOS, so the output stage's quiescent current follows the bias current at every corner (150 uA per side). The second-stage loop senses the outputs through resistors and trims their level to vdd/2 by injecting at most 30 uA per side. The op-amp core nowra_ota is drawn in Magic (below), and every figure on this page that involves the op-amp comes from its extracted layout.

![nowra_ota layout, 260 um by 286 um](plots/nowra_ota_layout.png)

The layout picture comes from `make layout-plot` on the layout built in the run `bash .ci/run` on a fresh clone of commit 4725b60.

## Driving the macro

Feed ibias from a current source, and bring the inputs in at vdd/2 from a low impedance (the benches use 50 ohm per side). In normal use reset and code come from nowra_ctrl:

- reset rises at once, without a clock, when rst_n falls or reset_req rises.
- reset falls on the second rising clock edge after reset_req falls, or on the third after rst_n rises, whichever is later. The two flops between reset_req and reset form the synchroniser for an asynchronous reset_req.
- code loads code_in on each clock edge while the synchroniser's first stage is set, which stops one edge before reset falls. The bank never changes while the integrator runs.
- rst_n sets code to 6, the untrimmed nominal code. When rst_n falls the code reaches 6 about a nanosecond before reset closes, which does no harm.

code_in must be synchronous to clk. In simulation, rst_n must fall after time 0 for the flops to leave X before the first clock edge, and an unknown rst_n or reset_req shows as an unknown reset.

## Trim

The production trim runs at code 6. With +100 mV differential on the inputs, reset is released and the time between the output magnitude crossing 0.1 V and 0.5 V is taken. The same is done at -100 mV, each ramp's direction is checked, and the two slope magnitudes are averaged so that the op-amp's offset cancels. Then tau = 100 mV / mean slope and code = round(24 x 250 ns / tau - 18), clamped to 0..15 and flagged when clamped. The procedure is trim/trim.tcl, and the trim bench runs it against the transistor integrator at each corner.

In the run `bash .ci/run` on a fresh clone of commit 4725b60 the trim landed as follows.

| Corner | tau at code 6 | Code | tau after trim |
|---|---|---|---|
| tt_1v80_27c | 249.9 ns | 6 | 249.9 ns |
| ss_1v62_85c | 327.6 ns | 0 | 246.9 ns |
| ss_1v62_m20c | 310.5 ns | 1 | 246.8 ns |
| ff_1v98_m20c | 185.9 ns | 14 | 246.7 ns |
| ff_1v62_85c | 196.5 ns | 13 | 252.7 ns |

On ten mismatch samples at tt the trimmed tau stayed between 249.5 ns and 251.0 ns.

![Trim codes per corner](plots/trim_corners.png)

## Figures

Every figure below comes from the run `bash .ci/run` on a fresh clone of commit 4725b60, whose verdicts were SIGNOFF PASS for both configurations. It is the worst figure over the five corners (tt_1v80_27c, ss_1v62_85c, ss_1v62_m20c, ff_1v98_m20c, ff_1v62_85c) and the mismatch samples the row asks for. "Extracted" means nowra_ota from its C-only extracted layout with the bias, input resistors and bank from their schematics. "Logic" means nowra_ctrl's RTL in Icarus, and "routed" its layout from the stock flow.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| dc_gain | >= 66 dB | 83.8 dB | ff_1v62_85c | extracted |
| dc_gain, nowra_ota alone | >= 66 dB | 87.4 dB | ss_1v62_85c | extracted |
| loop_ugf | >= 25 MHz | 39.7 MHz | ss_1v62_85c | extracted |
| pm_differential | >= 55 deg | 73.3 deg | ff_1v62_85c | extracted |
| pm_cm_stage1 | >= 55 deg | 69.5 deg | ff_1v98_m20c | extracted |
| pm_cm_stage2 | >= 55 deg | 70.1 deg | ff_1v98_m20c | extracted |
| psrr_20k, 16 samples | >= 50 dB | 63.6 dB | ss_1v62_m20c, sample 9 | extracted |
| noise_10k | <= 40 nV/rtHz | 32.4 nV/rtHz | ss_1v62_85c | extracted |
| tau_trimmed | 240 to 260 ns | 246.7 ns | ff_1v98_m20c | extracted |
| tau_trimmed_mismatch, 10 samples | 240 to 260 ns | 251.0 ns | tt_1v80_27c, sample 1 | extracted |
| power | <= 3.0 mW | 1.96 mW | tt_1v80_27c | extracted |
| bank_step | <= 6 % | 5.45 % | ss_1v62_m20c | extracted |
| bank_covers_low | <= 250 ns | 246.9 ns | ss_1v62_85c | extracted |
| bank_covers_high | >= 250 ns | 254.3 ns | ff_1v98_m20c | extracted |
| integrates_typical, through nowra_ctrl | 237.5 to 262.5 ns | 249.9 ns | tt_1v80_27c | extracted, nowra_ctrl as kit cells |
| integrates, through nowra_ctrl | <= 1 % | 0.011 % | ff_1v62_85c | extracted, nowra_ctrl as kit cells |
| starts_up | <= 20 us | 0 us | every corner | extracted |
| model_agrees | <= 5 % | 0.007 % | ff_1v98_m20c | model against extracted |
| logic_bench | 0 | 0 | one run | logic |
| logic_reset | 0 | 0 | one run | logic |
| logic_setup_slow | >= 0 ns | 111.6 ns | ss_100C_1v60 | routed |
| logic_hold_slow | >= 0 ns | 0.584 ns | ss_100C_1v60 | routed |
| logic_setup_fast | >= 0 ns | 113.0 ns | ff_n40C_1v95 | routed |
| logic_hold_fast | >= 0 ns | 0.160 ns | ff_n40C_1v95 | routed |
| logic_routed | 0 | 0 | one run | routed |
| psrr_1m (stretch), 16 samples | >= 30 dB | 48.7 dB | ss_1v62_85c, sample 5 | extracted |
| swing_2vpp (stretch) | <= 6 dB | 5.61 dB | ff_1v62_85c at 1.62 V | extracted |
| offset_sigma (reported), 30 samples | none | 9.62 mV | tt_1v80_27c | extracted |
| tau_drift (reported) | none | 3.36 % | ff_1v98_m20c | extracted |

The project adds these rows.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| ramp_code0_full_swing, through nowra_ctrl | <= 1 % | 0.011 % | ff_1v62_85c | extracted, nowra_ctrl as kit cells |
| output_stage_current, from 150 uA | <= 15 % | 4.2 % | ff_1v62_85c | extracted |
| output_stage_current_mismatch, 10 samples | <= 15 % | 13.5 % | tt_1v80_27c, sample 7 | extracted |
| injection_share | <= 20 % | 17.3 % | ss_1v62_m20c | extracted |
| injection_share_mismatch, 10 samples | <= 20 % | 17.3 % | tt_1v80_27c, sample 5 | extracted |
| output_common_mode, from vdd/2 | <= 10 mV | 5.5 mV | ff_1v98_m20c | extracted |
| supply_aggressor (reported) | none | 1.67 uV | ff_1v98_m20c | extracted, logic as kit cells |

offset_sigma is the input at the macro's pins that brings V(outp, outn) to zero with reset closed, about nine times the op-amp's own offset because the closed-reset gain is about -0.12. The noise figure comes from .noise on the transistors, which is an estimate for the running modulator because ngspice has no periodic noise analysis. Outside the five corners, the crossings of the specification's ranges are recorded in doc/crossings.md, where two misses are listed with their reasons.

## Curves

The curves come from `make plots`, which draws them with doc/plots/plots.py from the spec folder of the run `bash .ci/run` on a fresh clone of commit 4725b60.

![Differential loop gain at tt for code 0, code 15 and reset closed](plots/loop_dm_tt.png)

![Supply rejection over frequency at tt, 16 mismatch samples](plots/psrr_tt.png)

![Input-referred noise density at the five corners](plots/noise_corners.png)

![Ramp after nowra_ctrl releases reset, +100 mV, code 6, tt](plots/ramp_tt.png)

At tt the loop gain crosses 0 dB at 48 to 49 MHz with 84 to 86 degrees of margin for the three cases. The noise density flattens near 23 nV/rtHz above a few tens of kHz, with the input resistors' 20 nV/rtHz in it, and flicker noise of the first stage dominates below a few kHz. The ramp starts at the second clock edge after reset_req falls (0.73 us).

## Model

model/nowra_integrator.sv has the macro's ports, with real values for the analog pins (vdd, vss, ibias in amperes, inp, inn, outp, outn) and logic for code and reset. It solves the differential mode of

    C(code) d(vg - vo)/dt = (vid - vg)/Rin,   dvo/dt = -2 pi GBW vg - (2 pi GBW / A0) vo,   C(code) = Cu (18 + sum of weight_k code_k)

by backward Euler at a fixed step (STEP_NS, 0.1 ns by default), clamps vo to plus or minus SWING_V, and puts the outputs at (vdd + vss)/2 plus or minus vo/2. Reset holds vo at zero. A code change while reset is low shares the charge of the plates that stay and prints a warning. An unknown code or reset, a supply below 1.5 V or a bias below 5 uA holds the outputs at vss, and a supply or bias outside the operating conditions prints one warning. The input common mode and the output level during reset (about -0.12 times the input in the transistors) are not modelled.

Its parameters come from block simulations of the transistors at each corner, never from the ramp it is compared with. The model bench (benches/model.tcl) takes A0 and GBW from the open-loop op-amp, Rin from nowra_rin, Cu and the bit weights from nowra_bank, and SWING_V from the swing bench's method (the differential output where the incremental gain has fallen 6 dB), then compares the model's ramp with the transistors' at code 6.

| Corner | A0 | GBW | Rin | Cu | SWING_V | tau, transistors | tau, model | fu error |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 90.96 dB | 40.49 MHz | 12.00 kohm | 850.4 fF | 1.241 V | 249.905 ns | 249.911 ns | 0.002 % |
| ss_1v62_85c | 87.39 dB | 32.96 MHz | 14.00 kohm | 956.9 fF | 1.039 V | 327.577 ns | 327.574 ns | 0.001 % |
| ss_1v62_m20c | 91.25 dB | 35.40 MHz | 13.27 kohm | 956.9 fF | 1.144 V | 310.505 ns | 310.504 ns | 0.000 % |
| ff_1v98_m20c | 92.59 dB | 50.21 MHz | 10.10 kohm | 749.9 fF | 1.434 V | 185.850 ns | 185.862 ns | 0.007 % |
| ff_1v62_85c | 83.82 dB | 41.54 MHz | 10.65 kohm | 749.9 fF | 1.012 V | 196.520 ns | 196.521 ns | 0.000 % |

The bit weights came out as 1, 2, 4 and 8 units within 0.01% at every corner. These figures come from the run `bash .ci/run` on a fresh clone of commit 4725b60. The model tracks the transistors this closely because it carries each term the ramp depends on. In a development run of model/ramp_tb.sv with the tt parameters, the error grew to 1.6% with the op-amp's pole removed (GBW set to 1 THz, which leaves out fu/GBW) and to 0.4% with the 50 ohm source of the fixture left out.

In a chip simulation, instantiate nowra_integrator with the parameters of the corner being simulated and drive reset and code from nowra_ctrl. The defaults are the typical corner's.

## Supply aggressor

The modulator's decimation logic switches on the same 1.8 V supply. The aggressor bench (benches/aggressor.sp) ramps the integrator at code 6 with +10 mV on its inputs, on the package of the supply bench (0.5 ohm and 2 nH in each lead), beside 64 of the kit's flip-flops in a ring with a gate each and eight clock buffers, clocked at 6.144 MHz. It samples V(outp, outn) 1 ns before each of eight rising clock edges and compares the run with the clock held. The difference is referred to the input through the integrator's gain over one clock period (multiplied by tau times the clock frequency).

| Corner | Output error | Referred to the input |
|---|---|---|
| tt_1v80_27c | 0.52 uV | 0.79 uV |
| ss_1v62_85c | 0.42 uV | 0.84 uV |
| ss_1v62_m20c | 0.65 uV | 1.25 uV |
| ff_1v98_m20c | 1.46 uV | 1.67 uV |
| ff_1v62_85c | 0.84 uV | 1.02 uV |

These figures come from the run `bash .ci/run` on a fresh clone of commit 4725b60. They are close to the simulator's own error at reltol = 1e-4: in development runs of the same deck, two idle runs with maximum time steps of 0.5 ns and 5 ns differed by 0.55 uV at tt and 0.72 uV at ff_1v98_m20c, so the coupling through the shared supply is at most a few microvolts at the input. The figure is reported only and gates nothing.
