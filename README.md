# nowra-integrator

nowra-integrator is the first integrator of a continuous-time delta-sigma audio ADC, a hard macro on SKY130 for a 1.8 V codec (1.62 V to 1.98 V, -20 C to 85 C). It is a fully differential active-RC integrator: a two-stage op-amp with a separate common-mode loop for each stage, 12 kohm res_high_po input resistors, and a 4-bit cap_mim_m3_1 bank of (18 + code) unit plates from each output back to its virtual ground. The time constant is trimmed in production to 250 ns, so the integrator's unity-gain frequency is 637 kHz.

With v(inp) > v(inn) the differential output ramps down: d(V(outp) - V(outn))/dt = -(V(inp) - V(inn))/tau. The feedback DAC of the modulator must be wired for this sign.

```
  ibias 10 uA -> nowra_bias -- vbp vbpc vbn vbnc vref1 vcm ------------------+
                                                                           |
  inp -[nowra_rin]-+ vgp  +-------------------- nowra_ota ----------------+ |
                   +------| stage1 -> x1p/x1n -> stage2 (class AB) -> out |-+--> outp, outn
  inn -[nowra_rin]-+ vgn  |   cmfb1 holds x1 at vref1   cmfb2 trims out   |
                   |      +-----------------------------------------------+
                   +-- nowra_bank: (18 + code) x 0.85 pF per side, reset switch with 1 kohm
```

The first-stage loop holds the class-AB gate level x1 at vref1, the gate voltage of an nfet_01v8_lvt replica of the output NMOS, so the second stage's quiescent current is a mirror ratio of the bias current at every corner. That only works if the loop's error stays within a few millivolts, so the output NMOS runs at W/L 60 and L = 1 um (gm/Id about 13, so a millivolt of x1 error moves its current by about 1.3%), the replica has 40 um2 of gate, the vbp reference 800 um2, and the detector's tails are small enough that its pairs run near gm/Id 17. The bias is built from wide-swing cascode mirrors, so every cascoded vbp source sits at the source-drain voltage of its reference diode, and every first-stage sink, cascode and detector device keeps at least 50 mV over its Vdsat at every corner (the openloop bench prints each). The second-stage loop senses the output level through resistors with bypass capacitors and only trims it, through a PMOS injection that its 33 uA steering tail bounds; a resistor-loaded preamplifier ahead of the steering pair holds the output common mode within 10 mV of vdd/2, and the class-AB mirror at L = 1 um keeps the injection between 4% and 17% of the stage current over corners and mismatch. Each side's output NMOS and injection PMOS have their sources on their own ports of nowra_ota (vsso_p, vsso_n, vddi_p, vddi_n), which nowra_integrator ties to vss and vdd, so the quiescent bench reads the real devices' currents.

The op-amp core nowra_ota (both stages and both common-mode loops) is drawn in Magic and every bench simulates its C-only extraction. The bias, the input resistors and the bank stay schematic; drawing them and the macro's top cell is the next step, listed on signoff/pending.

nowra_ctrl (rtl/nowra_ctrl.sv) drives the macro's reset and code in the chip. reset rises at once when rst_n falls or reset_req rises, and a two-flop synchroniser releases it on the second clock edge (6.144 MHz) after reset_req falls. code loads code_in only while reset is held, and settles a clock before the release. It goes through the stock OpenROAD flow for sky130hd with slow and fast Liberty and a 5% derate (flow/), and the integrate bench simulates its routed netlist, clock and hold buffers included, as SPICE of the kit's cells. model/nowra_integrator.sv is the real-number model for chip simulations: finite gain with one pole, the op-amp's measured DC transfer up to its rails, its input capacitance, the input resistors, the bank with its code and the closed-reset gain, with parameters that the model bench takes from block simulations at each corner.

## Results

Worst figure of each row of the specification over the five corners (tt_1v80_27c, ss_1v62_85c, ss_1v62_m20c, ff_1v98_m20c, ff_1v62_85c) and the mismatch samples the row asks for, from the run `bash .ci/run` on a fresh clone of commit 3cb7705 with an empty HOME, which took 26 min 30 s and whose verdicts were SIGNOFF PASS for signoff/nowra.toml and for signoff/nowra_ota.toml. "Extracted" means nowra_ota from its C-only extracted layout with the bias, input resistors and bank from their schematics; signoff's own table calls that mix "on the schematic", while each run's cells.spice holds the extracted core. The integrate bench takes reset and code from nowra_ctrl's routed netlist, written as SPICE of the kit's sky130_fd_sc_hd cells, at every corner.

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

The project adds these rows of its own. The quiescent rows read each side's output NMOS and injection PMOS through their own source ports, after a 21 us transient with reset closed. headroom is the smallest Vds - Vdsat over the first-stage and cmfb1 devices, with each Vdsat from a replica biased at the real device's node voltages (the openloop bench runs no mismatch samples). model_pulse compares V(outp, outn) at the end of a 163 ns, 100 mV pulse from reset, read where the input starts to fall; model_recovery compares the time from an input's sign flip out of overload to the output's zero crossing. supply_aggressor is 64 of the kit's flip-flops with a gate each, clocked at 6.144 MHz on the integrator's package, against the same ramp with the clock held; it is reported only, at tt and ff_1v62_85c, and sits near the simulator's own error (doc/failures.md).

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

The drawn core has no DRC error in the kit's KLayout deck or Magic's rules and matches its schematic in LVS, 87,000 um2. The four planted faults are caught in that run: the input pair's gates crossed in the layout script fails LVS; the inputs of both cmfb1 pairs swapped (in the schematic and the layout alike) take the output-stage current to about 5.8 mA; bit 1 of the bank given three plates in place of two fails bank_step (10.3%), while the model, which takes its weights from the bank's simulation, moves with it; and nowra_ctrl with one synchroniser stage dropped fails its bench (12 failures).

offset_sigma is the integrator's input-referred offset: V(vgp, vgn) with reset open and the DC point held across each bank, the input at the pins that stops the ramp. Its sign was checked with a known 5 mV offset in a scratch copy of the bench.

signoff/pending lists what is open: the three cells still to be drawn (nowra_bias, nowra_rc and the macro nowra_integrator), the swing stretch row, and the misses of the crossing corners. `make crossings` judges eight crossings of the specification's ranges beside the five corners, and doc/crossings.md is signoff's own table of that run. They have fast transistors at each pairing of 1.62 V or 1.98 V with -20 C or 85 C, and slow transistors at each pairing except 1.98 V with 85 C, with the passives high or low. The crossings with typical transistors and ss at 1.98 V and 85 C are outside that run, and the second-stage common-mode loop fails its 55 degrees of phase margin at two of them, tt at 1.98 V and -20 C, and ss at 1.98 V and 85 C with the passives high. The datasheet is doc/datasheet.md.

## Use

The project needs these tools, all on the machine's PATH: `signoff`, the sign-off command (it judges every row; `signoff help`), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog (iverilog and vvp), Yosys with its read_slang front end, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, tclsh with tcllib, and make, with the sky130A kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do the whole job on a fresh machine, each building the netlists and the layout from source first:

```
make integrate    # the integrator's transient at typical: tau_ns and nonlinearity_pct
make test         # bank schematic check, unit tests, then signoff run on both configurations
```

`bash .ci/run` is what CI runs: it installs what is missing, prints signoff/pending, runs `make test` and fails unless each configuration's verdict is PASS or OPEN. While designing, one bench at one corner is `signoff sim signoff/nowra.toml BENCH --corner CORNER`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws nowra_ota with Magic into build/layout/ and writes its LVS schematic and the bias subcircuit into build/lvs/ |
| `make layout-plot` | the layout picture doc/plots/nowra_ota_layout.png (needs $PYTHON_EXE with the klayout module) |
| `make crossings` | `signoff run` on crossings/nowra_crossings.toml, which adds the eight crossing corners to the five, outside CI; signoff's own table becomes doc/crossings.md under a generated header, and each miss is listed in signoff/pending (`CROSSINGS_JOBS=8` runs eight simulations at once, and took 43 minutes that way at commit f755b87) |
| `make plots` | the datasheet plots from the last `signoff run signoff/nowra.toml` (needs matplotlib) |
| `build/ctrl/nowra_ctrl.spice` | nowra_ctrl's routed netlist from the stock flow (run into build/flow/, about a minute) written as SPICE of the kit's sky130_fd_sc_hd cells (part of `make netlists`) |

## Repository

| Path | Contents |
|---|---|
| xschem/ | the leaf schematics, drawn by hand and edited directly, with the reason for each size beside its device; nowra_bank.sch is typed out by xschem/gen_bank.tcl (`make schematics`) |
| spice/ | nowra_ota and nowra_integrator (and nowra_integrator_open, with the loop pairs apart for the probes), and nowra_ctrl.tcl, which writes the routed nowra_ctrl as SPICE of the kit's cells with each instance's pin order checked |
| layout/ | nowra_ota.tcl, the Magic script that places the kit's device generators and wires the core |
| benches/ | one ngspice deck per bench, the shared fixture, Tian's probe and post script, the trim, drift and model command benches; benches/logic/ holds nowra_ctrl's Icarus testbench, its reset test and their runner |
| model/ | the real-number model nowra_integrator.sv, its ramp testbench, the block decks of the model bench and their measurement code |
| rtl/ | nowra_ctrl.sv, the control logic |
| flow/ | the stock OpenROAD flow for nowra_ctrl: config.mk, the SDC and run.tcl, which prints the slacks and routing violations |
| trim/ | the production trim procedure in Tcl |
| tests/ | tcltest cases (`tclsh tests/all.tcl`), inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits copies (with those of the cells still to be drawn) and the pending list |
| crossings/ | the crossings configuration |
| doc/ | datasheet, design review, failures log, crossings record, plots |
