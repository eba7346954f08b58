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
| ibias | input | 10 uA into the pin, into a cascoded NMOS diode to vss; the pin sits at 0.71 V to 0.77 V over the five corners |
| inp, inn | input | differential input through the 12 kohm input resistors, common mode vdd/2 |
| outp, outn | output | differential output, common mode vdd/2, 2 pF load per side |
| code3..code0 | input | bank code, 0 to 15, CMOS levels, from nowra_ctrl in normal use |
| reset | input | high closes a 1 kohm path across each side's bank, from nowra_ctrl in normal use |

The ibias pin's level comes from operating points of the quiescent bench on the netlists of commit 3cb7705 at the five corners (a development run). nowra_ctrl is delivered as synthesisable SystemVerilog (rtl/nowra_ctrl.sv) and is placed with the chip's logic.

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
| Load | 2 pF per output side |
| Clock of nowra_ctrl | 6.144 MHz |

With a lighter load the second-stage common-mode loop keeps less than the specification's 55 degrees of phase margin, and it fails at tt with no load.

## Operation

The integrator's polarity is fixed: with v(inp) > v(inn) the differential output ramps down,

    d(V(outp) - V(outn))/dt = -(V(inp) - V(inn))/tau,   tau = Rin (18 + code) Cu

with Rin = 12 kohm and Cu = 0.85 pF at typical, plus about 1.6% from the op-amp's finite bandwidth. The modulator's feedback DAC must be wired for this sign. Each code step adds one unit plate per side, so a step moves tau by 1/(18 + code): 5.6% from code 0 to 1 down to 3.1% from code 14 to 15. Plates of a clear bit are held at the output by a weak transmission gate, so they carry no charge, and the well of each bank switch is tied to the virtual ground only while the switch is on, so no junction forward-biases at full swing.

The op-amp's first-stage loop holds the class-AB gate level at vref1, the gate voltage of a replica of the output NMOS, so the output stage's quiescent current follows the bias current at every corner (150 uA per side) and on mismatch samples. The second-stage loop senses the outputs through resistors and trims their level to vdd/2 by injecting a PMOS current into each output, at most 33 uA and in practice 4% to 17% of the stage current. The op-amp core nowra_ota is drawn in Magic (below), and every figure on this page that involves the op-amp comes from its extracted layout.

![nowra_ota layout, 87,000 um2](plots/nowra_ota_layout.png)

The layout picture comes from `make layout-plot` on the layout built from commit 3cb7705.

## Driving the macro

Feed ibias from a current source, and bring the inputs in at vdd/2 from a low impedance (the benches use 50 ohm per side). In normal use reset and code come from nowra_ctrl:

- reset rises at once, without a clock, when rst_n falls or reset_req rises.
- reset falls on the second rising clock edge after reset_req falls, or on the third after rst_n rises, whichever is later. The two flops between reset_req and reset form the synchroniser for an asynchronous reset_req.
- code loads code_in on each clock edge while the synchroniser's first stage is set, which stops one edge before reset falls. The bank never changes while the integrator runs.
- rst_n sets code to 6, the untrimmed nominal code. When rst_n falls the code reaches 6 about a nanosecond before reset closes, which does no harm.

A glitch on reset_req closes reset at once: in an Icarus run of the RTL a 0.5 ns pulse asserted reset until the second clock edge after it, and code reloaded code_in on the first. code_in must be synchronous to clk. In simulation, rst_n must fall after time 0 for the flops to leave X before the first clock edge, and an unknown rst_n or reset_req shows as an unknown reset.

## Trim

The production trim runs at code 6. With +100 mV differential on the inputs, reset is released and the time between the output magnitude crossing 0.1 V and 0.5 V is taken. The same is done at -100 mV, each ramp's direction is checked, and the two slope magnitudes are averaged so that the op-amp's offset cancels. Then tau = 100 mV / mean slope and code = round(24 x 250 ns / tau - 18), clamped to 0..15 and flagged when clamped. The procedure is trim/trim.tcl, and the trim bench runs it against the transistor integrator at each corner.

In the run `bash .ci/run` on a fresh clone of commit 3cb7705 the trim landed as follows.

| Corner | tau at code 6 | Code | tau after trim |
|---|---|---|---|
| tt_1v80_27c | 249.9 ns | 6 | 249.9 ns |
| ss_1v62_85c | 327.5 ns | 0 | 246.8 ns |
| ss_1v62_m20c | 310.5 ns | 1 | 246.7 ns |
| ff_1v98_m20c | 185.8 ns | 14 | 246.7 ns |
| ff_1v62_85c | 196.3 ns | 13 | 252.5 ns |

On ten mismatch samples at tt the trimmed tau stayed between 249.2 ns and 250.7 ns.

![Trim codes per corner](plots/trim_corners.png)

## Figures

Every figure below comes from the run `bash .ci/run` on a fresh clone of commit 3cb7705, whose verdicts were SIGNOFF PASS for both configurations. It is the worst figure over the five corners (tt_1v80_27c, ss_1v62_85c, ss_1v62_m20c, ff_1v98_m20c, ff_1v62_85c) and the mismatch samples the row asks for. "Extracted" means nowra_ota from its C-only extracted layout with the bias, input resistors and bank from their schematics. "Logic" means nowra_ctrl's RTL in Icarus, and "routed" its layout from the stock flow.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| dc_gain | >= 66 dB | 90.3 dB | ff_1v62_85c | extracted |
| dc_gain, nowra_ota alone | >= 66 dB | 92.0 dB | ss_1v62_85c | extracted |
| loop_ugf | >= 25 MHz | 46.9 MHz | ss_1v62_85c | extracted |
| pm_differential | >= 55 deg | 61.9 deg | ff_1v62_85c | extracted |
| pm_cm_stage1 | >= 55 deg | 68.3 deg | ff_1v62_85c | extracted |
| pm_cm_stage2 | >= 55 deg | 58.3 deg | tt_1v80_27c | extracted |
| psrr_20k, 16 samples | >= 50 dB | 68.2 dB | ss_1v62_m20c, sample 7 | extracted |
| noise_10k | <= 40 nV/rtHz | 34.0 nV/rtHz | ss_1v62_85c | extracted |
| tau_trimmed | 240 to 260 ns | 246.7 ns | ff_1v98_m20c | extracted |
| tau_trimmed_mismatch, 10 samples | 240 to 260 ns | 249.2 ns | tt_1v80_27c, sample 4 | extracted |
| power | <= 3.0 mW | 2.26 mW | tt_1v80_27c | extracted |
| bank_step | <= 6 % | 5.45 % | ss_1v62_m20c | extracted |
| bank_covers_low | <= 250 ns | 246.8 ns | ss_1v62_85c | extracted |
| bank_covers_high | >= 250 ns | 254.3 ns | ff_1v98_m20c | extracted |
| integrates_typical, through nowra_ctrl | 237.5 to 262.5 ns | 249.9 ns | tt_1v80_27c | extracted, nowra_ctrl routed, as kit cells |
| integrates, through nowra_ctrl | <= 1 % | 0.0085 % | ff_1v62_85c | extracted, nowra_ctrl routed, as kit cells |
| starts_up, worse of ramp and step | <= 20 us | 1.22 us | ss_1v62_m20c | extracted |
| model_agrees | <= 5 % | 0.007 % | ff_1v98_m20c | model against extracted |
| logic_bench | 0 | 0 | one run | logic |
| logic_reset | 0 | 0 | one run | logic |
| logic_setup_slow | >= 0 ns | 111.6 ns | ss_100C_1v60 | routed |
| logic_hold_slow | >= 0 ns | 0.584 ns | ss_100C_1v60 | routed |
| logic_setup_fast | >= 0 ns | 113.0 ns | ff_n40C_1v95 | routed |
| logic_hold_fast | >= 0 ns | 0.160 ns | ff_n40C_1v95 | routed |
| logic_routed | 0 | 0 | one run | routed |
| psrr_1m (stretch), 16 samples | >= 30 dB | 51.1 dB | ss_1v62_m20c, sample 10 | extracted |
| swing_2vpp (stretch) | <= 6 dB | 6.28 dB, missed | ff_1v62_85c at 1.62 V | extracted |
| offset_sigma (reported), 30 samples | none | 1.00 mV | tt_1v80_27c | extracted |
| tau_drift (reported) | none | 3.32 % | tt_1v80_27c | extracted |

The project adds these rows.

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| ramp_code0_full_swing, through nowra_ctrl | <= 1 % | 0.0085 % | ff_1v62_85c | extracted, nowra_ctrl routed, as kit cells |
| output_stage_current, each side from 150 uA | <= 15 % | 3.0 % | ss_1v62_m20c | extracted |
| output_stage_current_mismatch, 10 samples a corner | <= 15 % | 9.6 % | ss_1v62_m20c, sample 8 | extracted |
| injection_share, each side | <= 20 % | 14.8 % | ss_1v62_m20c | extracted |
| injection_share_mismatch, 10 samples a corner | <= 20 % | 16.3 % | ss_1v62_m20c, sample 9 | extracted |
| output_common_mode, from vdd/2 | <= 10 mV | 5.0 mV | ff_1v62_85c | extracted |
| output_common_mode_mismatch, 10 samples a corner | <= 10 mV | 8.2 mV | ff_1v62_85c, sample 5 | extracted |
| headroom | >= 50 mV | 91.4 mV | ff_1v62_85c | extracted |
| model_pulse | <= 1 % | 0.070 % | ff_1v98_m20c | model against extracted |
| model_recovery | <= 20 ns | 16.9 ns | ss_1v62_m20c | model against extracted |
| supply_aggressor (reported) | none | 1.62 uV | tt_1v80_27c | extracted, nowra_ctrl as kit cells |

The output stage draws 150 uA per side within 3% at the five corners and within 10% on every mismatch sample, and the second-stage loop's injection stays at 4% to 17% of it. The swing stretch row is missed by 0.28 dB at ff_1v62_85c, because the output NMOS runs at W/L 60 and L = 1 um, chosen so that its current moves only about 1.3% per millivolt of x1 error. The input offset has a sigma of 1.0 mV over 30 samples at tt. Supply start-up takes at most 1.22 us from a supply step with every node at 0 V, and the macro has settled by the end of a 10 us supply ramp. The noise figure comes from .noise on the transistors, which is an estimate for the running modulator because ngspice has no periodic noise analysis. Outside the five corners, `make crossings` judges eight crossings of the specification's ranges, and its table is doc/crossings.md. They have fast transistors at each pairing of 1.62 V or 1.98 V with -20 C or 85 C, and slow transistors at each pairing except 1.98 V with 85 C. The crossings with typical transistors and ss at 1.98 V and 85 C are outside that run, and the second-stage common-mode loop fails its 55 degrees of phase margin at two of them, tt at 1.98 V and -20 C, and ss at 1.98 V and 85 C with the passives high. The misses of `make crossings` and of these two corners are listed in signoff/pending.

## Curves

The curves come from `make plots`, which draws them with doc/plots/plots.py from the spec folder of the run `bash .ci/run` on a fresh clone of commit 3cb7705.

![Differential loop gain at tt for code 0, code 15 and reset closed](plots/loop_dm_tt.png)

![Supply rejection over frequency at tt, 16 mismatch samples](plots/psrr_tt.png)

![Input-referred noise density at the five corners](plots/noise_corners.png)

![Ramp after nowra_ctrl releases reset, +100 mV, code 6, tt](plots/ramp_tt.png)

At tt the loop gain crosses 0 dB at 56 to 58 MHz with 74 to 76 degrees of margin for the three cases. The noise density flattens near 23 nV/rtHz above a few tens of kHz, with the input resistors' 20 nV/rtHz in it, and flicker noise of the first stage dominates below a few kHz. The ramp starts at the second clock edge after reset_req falls (0.73 us).

## Model

model/nowra_integrator.sv has the macro's ports, with real values for the analog pins (vdd, vss, ibias in amperes, inp, inn, outp, outn) and logic for code and reset. It solves the differential mode of

    C(code) d(vg - vo)/dt = (vid - vg)/Rin - Cin dvg/dt,   dvo/dt = -2 pi GBW vg - (2 pi GBW / A0) vo,   C(code) = Cu (18 + sum of weight_k code_k)

by backward Euler at a fixed step (STEP_NS, 0.1 ns by default), and puts the outputs at (vdd + vss)/2 plus or minus vo/2. Near the rails the op-amp's output follows its measured DC transfer: the gain falls by 1, 3, 6, 10, 20, 40 and 60 dB at the output levels LEVEL_1DB to LEVEL_60DB (fractions of SWING_V), and the output never passes SWING_V, the level the held op-amp reaches when driven past its rails. Cin is the op-amp's input capacitance, which takes some of the bank's charge while the virtual ground swings in overload. In reset each bank is shunted so that the output settles to RESET_GAIN times the input (about -0.12 in the transistors). A code change while reset is low shares the charge of the plates that stay and prints a warning. An unknown code or reset, a supply below 1.5 V or a bias below 5 uA holds the outputs at vss, and a supply or bias outside the operating conditions prints one warning. The input common mode is not modelled.

Its parameters come from block simulations of the transistors at each corner, never from the ramps it is compared with. The model bench (benches/model.tcl) takes A0 and GBW from the open-loop op-amp, Rin from nowra_rin, Cu and the bit weights from nowra_bank, SWING_V from the held op-amp driven past its rails, the compression levels from its DC transfer in 50 mV steps, Cin from its inputs swung with its output saturated, and RESET_GAIN from the integrator with reset closed. It then compares the model with the transistors three ways: the unity-gain frequency from the code-6 ramp (model_agrees), V(outp, outn) at the end of a 163 ns, 100 mV pulse from reset (model_pulse, read where the input starts to fall, because the transistors ring by a few millivolts during the 1 ns edge), and the time from an input's sign flip out of overload to the output's zero crossing (model_recovery).

| Corner | A0 | GBW | RIN_OHM | CU_F | SWING_V | Cin | reset gain | fu error | pulse error | recovery error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 94.77 dB | 40.81 MHz | 12.00 kohm | 850.4 fF | 1.797 V | 716 fF | -0.120 | 0.003 % | 0.065 % | 16.2 ns |
| ss_1v62_85c | 91.99 dB | 33.22 MHz | 14.00 kohm | 956.9 fF | 1.616 V | 738 fF | -0.146 | 0.001 % | 0.023 % | 16.9 ns |
| ss_1v62_m20c | 95.57 dB | 35.64 MHz | 13.27 kohm | 956.9 fF | 1.617 V | 642 fF | -0.143 | 0.002 % | 0.016 % | 16.9 ns |
| ff_1v98_m20c | 96.63 dB | 50.76 MHz | 10.10 kohm | 749.9 fF | 1.977 V | 708 fF | -0.110 | 0.007 % | 0.070 % | 15.5 ns |
| ff_1v62_85c | 90.32 dB | 43.51 MHz | 10.65 kohm | 749.9 fF | 1.616 V | 942 fF | -0.136 | 0.004 % | 0.058 % | 11.3 ns |

These figures come from the run `bash .ci/run` on a fresh clone of commit 3cb7705, except RIN_OHM, CU_F and the LEVEL_ fractions below, which come from the model bench run alone at each corner (`signoff sim signoff/nowra.toml model --corner CORNER`) on a clone of the same commit. Those runs printed every other figure of the table unchanged. The bit weights came out as 1, 2, 4 and 8 units within 0.01% at every corner. The LEVEL_ fractions differ by corner, and each is the bench's printed output level (level_1db_v to level_60db_v) divided by swing_v.

| Corner | LEVEL_1DB | LEVEL_3DB | LEVEL_6DB | LEVEL_10DB | LEVEL_20DB | LEVEL_40DB | LEVEL_60DB |
|---|---|---|---|---|---|---|---|
| tt_1v80_27c | 0.6507 | 0.7888 | 0.8625 | 0.9138 | 0.9757 | 0.9938 | 0.9996 |
| ss_1v62_85c | 0.5764 | 0.7336 | 0.8189 | 0.8812 | 0.9635 | 0.9931 | 0.9998 |
| ss_1v62_m20c | 0.6565 | 0.8012 | 0.8722 | 0.9223 | 0.9856 | 0.9942 | 0.9994 |
| ff_1v98_m20c | 0.7046 | 0.8268 | 0.8905 | 0.9352 | 0.9865 | 0.9936 | 0.9999 |
| ff_1v62_85c | 0.5545 | 0.7153 | 0.8072 | 0.8731 | 0.9622 | 0.9931 | 0.9999 |

The model recovers from overload 11 to 17 ns early, because the op-amp's first stage stays saturated for a while after the input turns, which a one-pole model leaves out (see the failures log).

In a chip simulation, instantiate nowra_integrator with the parameters of the corner being simulated and drive reset and code from nowra_ctrl. The defaults are the typical corner's. At any other corner RIN_OHM and CU_F must be set for the corner, with the LEVEL_ fractions and the rest, because the time constant follows them. With the defaults the model stays near 250 ns at code 6 at every corner, where the transistors give 185.8 ns at ff_1v98_m20c and 327.5 ns at ss_1v62_85c (the trim table). RESET_GAIN defaults to 0 so that the logic bench's check of a quiet output in reset holds; give it the corner's value where the reset level matters.

## Supply aggressor

The modulator's decimation logic switches on the same 1.8 V supply. The aggressor bench (benches/aggressor.sp) ramps the integrator at code 6 with +10 mV on its inputs, on the package of the supply bench (0.5 ohm and 2 nH in each lead), beside 64 of the kit's flip-flops in a ring with a gate each and eight clock buffers, clocked at 6.144 MHz. It samples V(outp, outn) 1 ns before rising clock edges 2 to 7 and compares the run with the clock held. The difference is referred to the input through the integrator's gain over one clock period (multiplied by tau times the clock frequency).

| Corner | Output error | Referred to the input |
|---|---|---|
| tt_1v80_27c | 1.06 uV | 1.62 uV |
| ff_1v62_85c | 1.29 uV | 1.55 uV |

These figures come from the run `bash .ci/run` on a fresh clone of commit 3cb7705, which runs the bench at these two corners only: the figure is at the simulator's own error at every corner, and the bench takes about five minutes a corner. At reltol = 1e-4, two idle runs of the same deck with maximum time steps of 0.5 ns and 5 ns differed by 0.55 uV at tt and 0.72 uV at ff_1v98_m20c in development runs, so the coupling through the shared supply is at most a few microvolts at the input. The figure is reported only and gates nothing.
