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

The first-stage loop holds the class-AB gate level x1 at vref1, the gate voltage of an nfet_01v8_lvt replica of the output NMOS, so the second stage's quiescent current is a mirror ratio of the bias current at every corner. That only works if the loop's error stays within about 10 mV, because the output current moves by one e-fold for 60 to 70 mV of x1. The bias is therefore built from wide-swing cascode mirrors, so every cascoded vbp source sits at the source-drain voltage of its reference diode, and half of each first-stage sink is driven by cm1 through an LVT mirror, whose gate voltage falls with temperature as the detector's does. The second-stage loop senses the output level through resistors with bypass capacitors and only trims it, through a PMOS injection of at most 30 uA per side, 20% of the 150 uA stage current; a resistor-loaded preamplifier ahead of its steering pair holds the output common mode within 10 mV of vdd/2.

The op-amp core nowra_ota (both stages and both common-mode loops) is drawn in Magic and every bench simulates its C-only extraction. The bias, the input resistors and the bank stay schematic.

nowra_ctrl (rtl/nowra_ctrl.sv) drives the macro's reset and code in the chip. reset rises at once when rst_n falls or reset_req rises, and a two-flop synchroniser releases it on the second clock edge (6.144 MHz) after reset_req falls. code loads code_in only while reset is held, and settles a clock before the release. It goes through the stock OpenROAD flow for sky130hd with slow and fast Liberty and a 5% derate (flow/). model/nowra_integrator.sv is the real-number model for chip simulations: finite gain with one pole, the input resistors, the bank with its code, and the output swing, with parameters that the model bench takes from block simulations at each corner.

## Results

Worst figure of each row of the specification over the five corners (tt_1v80_27c, ss_1v62_85c, ss_1v62_m20c, ff_1v98_m20c, ff_1v62_85c) and the mismatch samples the row asks for, from the run `bash .ci/run` on a fresh clone of commit 4725b60, whose verdicts were SIGNOFF PASS for signoff/nowra.toml and for signoff/nowra_ota.toml. "Extracted" means nowra_ota from its extracted layout with the bias, input resistors and bank from their schematics; signoff's own table calls that mix "on the schematic", while each run's cells.spice holds the extracted core. The integrate bench takes reset and code from nowra_ctrl, synthesised and written as SPICE of the kit's sky130_fd_sc_hd cells, at every corner.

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

The project adds these rows of its own. supply_aggressor is the supply-aggressor bench: 64 of the kit's flip-flops with a gate each, clocked at 6.144 MHz on the integrator's package, against the same ramp with the clock held. Its figure is the differential output error at the clock edges referred to the input, is reported only and gates nothing, and sits near the simulator's own error (doc/failures.md).

| Row | Limit | Figure | Corner | From |
|---|---|---|---|---|
| ramp_code0_full_swing, through nowra_ctrl | <= 1 % | 0.011 % | ff_1v62_85c | extracted, nowra_ctrl as kit cells |
| output_stage_current, from 150 uA | <= 15 % | 4.2 % | ff_1v62_85c | extracted |
| output_stage_current_mismatch, 10 samples | <= 15 % | 13.5 % | tt_1v80_27c, sample 7 | extracted |
| injection_share | <= 20 % | 17.3 % | ss_1v62_m20c | extracted |
| injection_share_mismatch, 10 samples | <= 20 % | 17.3 % | tt_1v80_27c, sample 5 | extracted |
| output_common_mode, from vdd/2 | <= 10 mV | 5.5 mV | ff_1v98_m20c | extracted |
| supply_aggressor (reported) | none | 1.67 uV | ff_1v98_m20c | extracted, logic as kit cells |

The drawn core has no DRC error in the kit's KLayout deck or Magic's rules and matches its schematic in LVS (63 devices, 18 ports), 74,300 um2. The four planted faults are caught: the input pair's gates crossed in the layout script fails LVS; the inputs of both cmfb1 pairs swapped (in the schematic and the layout alike) take the output-stage current far above 150 uA; bit 1 of the bank given three plates in place of two fails bank_step (10.3%), while the model, which takes its weights from the bank's simulation, moves with it; and nowra_ctrl with one synchroniser stage dropped fails its bench.

offset_sigma is the input at the macro's pins that brings V(outp, outn) to zero with reset closed, so it is about nine times the op-amp's own offset (the closed-reset gain is about -0.12). The offset bench also prints the op-amp-referred value on a line that is not judged; its sigma over the same 30 samples was 1.03 mV.

Nothing is open on signoff/pending. The crossings of the specification's ranges outside the five corners are in doc/crossings.md, with two misses listed there with their reasons (bank_covers_low at ff, 1.62 V, 85 C with res and cap high, 250.4 ns, and output_common_mode at ff, 1.98 V, 85 C with res and cap low, 11.4 mV). The datasheet is doc/datasheet.md.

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
| `make crossings` | every bench at the eight crossing corners, outside CI, into doc/crossings.md (about 25 minutes) |
| `make plots` | the datasheet plots from the last `signoff run signoff/nowra.toml` (needs matplotlib) |
| `build/ctrl/nowra_ctrl.spice` | nowra_ctrl synthesised by Yosys to the kit's sky130_fd_sc_hd cells and written as SPICE (part of `make netlists`) |

## Repository

| Path | Contents |
|---|---|
| xschem/ | the leaf schematics, drawn by hand and edited directly, with the reason for each size beside its device; nowra_bank.sch is typed out by xschem/gen_bank.tcl (`make schematics`) |
| spice/ | nowra_ota and nowra_integrator (and nowra_integrator_open, with the loop pairs apart for the probes), and nowra_ctrl.tcl, the Yosys script that writes nowra_ctrl as SPICE of the kit's cells |
| layout/ | nowra_ota.tcl, the Magic script that places the kit's device generators and wires the core |
| benches/ | one ngspice deck per bench, the shared fixture, Tian's probe and post script, the trim, drift and model command benches; benches/logic/ holds nowra_ctrl's Icarus testbench, its reset test and their runner |
| model/ | the real-number model nowra_integrator.sv, its ramp testbench, the block decks of the model bench and their measurement code |
| rtl/ | nowra_ctrl.sv, the control logic |
| flow/ | the stock OpenROAD flow for nowra_ctrl: config.mk, the SDC and run.tcl, which prints the slacks and routing violations |
| trim/ | the production trim procedure in Tcl |
| tests/ | tcltest cases (`tclsh tests/all.tcl`), inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits copies and the pending list |
| crossings/ | the crossings configuration, its run and record scripts, and the reasons for listed misses |
| doc/ | datasheet, design review, failures log, crossings record, plots |
