Design review
=============

The plan of the integrator was read by reviewers who had no part in it, working from the specification and the plan alone by hand calculation from the kit's model files. A second reading of the plan and the specification added cases 10 to 12. After the first landing the circuit was read again with its benches run at the corners and at the crossings of the specification's ranges, which added cases 13 to 22, and the control logic and the model were read once built (cases 23 to 26). Each finding below has its failing case, its severity, what was done, and the bench or run that covers it. Rows refer to the specification's rows by their names in the limits file.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the bank centred on RC alone, the op-amp's 1/(2 pi GBW) (3 to 4.5 ns) pushed code 0 at ss, 1.62 V, 85 C to 250 to 254 ns, over the 250 ns that bank_covers_low allows.
     - serious
     - C0 is 18 unit plates (a = 1/18), Cu = 0.85 pF, Rin = 12 kohm, so RC0 = 184 ns. The whole sign-off run at commit 9df1a9f gave 246.6 ns at code 0 at ss_1v62_85c and 254.2 ns at code 15 at ff_1v98_m20c.
     - bank_covers_low, bank_covers_high and bank_step at every corner; integrates_typical
   * - 2
     - A trim from one polarity reads the op-amp offset as a time-constant error (1% per mV at 100 mV), so a part with -1.8 mV at ss, 85 C lands at 261 ns.
     - serious
     - The trim times a +100 mV and a -100 mV ramp and averages the two slope magnitudes, in the trim and in its check.
     - tau_trimmed, tau_trimmed_mismatch; the trim's tcltest cases with unequal slopes in both orders
   * - 3
     - An nfet_01v8 switch at the virtual ground (0.81 V at ss, 1.62 V, -20 C) has no overdrive, so bit 3 cannot reach 100 ohm inside the virtual-ground capacitance budget.
     - serious
     - nfet_01v8_lvt switches in isolated p-wells. The bank bench prints each switch's on-resistance: 89 ohm for bit 3 at ss_1v62_m20c with W = 56 um (`signoff sim` of bank at that corner).
     - bank bench (ron figures); trim and integrate at ss_1v62_m20c
   * - 4
     - PMOS pairs that compare near 0.8 V have no tail room at ss, 1.62 V, -20 C, and an ordinary pfet_01v8 detector carries no current there.
     - serious
     - Input pair, cmfb1 pairs and tails are pfet_01v8_lvt (tails at L = 1 um, 0.2 uA/um), output NMOS and vref1 replica nfet_01v8_lvt, cmfb2 pair nfet_01v8_lvt. The openloop bench prints each tail's source-drain voltage and its margin over Vdsat, taken from a replica of the tail biased from the tail's own nets: 255 mV and 176 mV for the first-stage tail at ss_1v62_m20c in the sign-off run at commit 9df1a9f. The tail's Vdsat is 79 mV there and 96 mV at tt, above the plan's 60 mV aim, which would take a tail two to three times wider; the 176 mV margin is what the aim was meant to protect, so the tail was left at W = 800 um.
     - openloop (tail figures), dc_gain and starts_up at ss_1v62_m20c
   * - 5
     - Closing reset raises the feedback factor to about 1 and adds Cvg to the load, leaving about 52 degrees.
     - minor
     - About 1 kohm (res_high_po) in series with each reset switch. loop_dm runs the reset-closed case.
     - pm_differential (reset-closed case printed with codes 0 and 15)
   * - 6
     - The 1 GH DC-hold inductor resonates with the bank near 1 Hz, so the loop gain crosses 0 dB near 85 Hz and a first-crossing search reports that.
     - minor
     - loop_dm sweeps from 100 kHz and requires exactly one falling 0 dB crossing.
     - loop_ugf; the Tian tcltest case with two crossings, which must fail
   * - 7
     - nowra_rin had no port for the res_high_po body, which could only float or go to the bench ground.
     - minor
     - nowra_rin has a vss port and every resistor body is on it.
     - supply bench (ripple reaches vss through the package)
   * - 8
     - Sinks of 150 um2 with nfet_01v8 flicker give 42.5 nV/rtHz in total at ss, 85 C.
     - minor
     - Each fixed sink has 704 um2 of gate (W = 88 um, L = 8 um) and each cm1-driven sink 234 um2, the input pair 250 um2 per device. A first cut with 8 um2 cm1-driven sinks gave 57.6 nV/rtHz at tt (see the failures log).
     - noise_10k at every corner
   * - 9
     - 45 MHz GBW at tt falls to about 34 MHz at ss, 85 C, giving 27.5 MHz loop UGF before extraction.
     - minor
     - GBW aimed at 48 to 50 MHz, phase margin checked where the loop is fastest (ff, 1.98 V, -20 C, code 15).
     - loop_ugf and pm_differential at every corner, codes 0 and 15
   * - 10
     - At 1.62 V, 85 C, code 0 and 2.0 Vpp, each output falls to 0.31 V. A clear bit's top plate follows it, and with its switch's isolated p-well on the virtual ground (0.81 V) the n+ junction is forward-biased by 0.5 V and draws current from the virtual ground.
     - serious
     - Each switch's well is tied to the virtual ground only while the switch is on and to vss while it is off, through two small devices per well. integrate runs the ramp at code 0 as well. At commit 9df1a9f, `signoff sim` of integrate at ss_1v62_85c gave 0.0089% nonlinearity for the code-0 ramp to 1.0 V, and 20.1% with every switch well tied to its virtual ground (an edited copy of the bank netlist).
     - integrates (worst of codes 6 and 0) and the project's row ramp_code0_full_swing
   * - 11
     - The polarity of the integrator was not stated, and every check used magnitudes, so a model or a trim of the opposite sign would pass.
     - serious
     - With v(inp) > v(inn), V(outp, outn) ramps down: d(outp - outn)/dt = -(inp - inn)/tau. The integrate bench takes only falling crossings of negative levels, so a wrong sign gives no figure and fails. The trim checks each ramp's direction before it takes magnitudes. The model is not built yet and its bench must fail on the wrong sign too.
     - integrates_typical, integrates; the trim's tcltest cases with a wrong-direction ramp; model_agrees (pending)
   * - 12
     - Loop UGF and the three phase margins are held on the schematic only, while the specification asks for them extracted, so wiring capacitance at the folding nodes, x1 and cm1 could take 8 degrees unseen.
     - serious
     - nowra_ota is drawn and every bench simulates its C-only extraction (4.7 pF of wiring), so loop_dm, loop_cm1 and loop_cm2 hold loop_ugf and the three margins on the extracted core at every corner. The run at commit ea60553 gave 39.7 MHz, 73.3, 69.5 and 70.1 degrees at the worst corners.
     - loop_ugf, pm_differential, pm_cm_stage1, pm_cm_stage2
   * - 13
     - The first-stage loop did not hold x1 at vref1. At ss, 1.62 V, -20 C the vbp sources lost 12% against their reference, x1 sat 63 mV low and the output stage carried 51 uA instead of 150 uA; at tt x1 was 25 mV low (129 uA).
     - serious
     - Wide-swing cascode references (every cascoded vbp source at the Vsd of the vbp diode, the input diode and the vbp reference at the sinks' Vds), half of each sink under cm1, an LVT cm1 mirror with a cascoded 80 uA diode, a vref1 replica of 10 um2 at 50 uA. The sign-off run at commit ea60553 gave the output-stage current within 4.2% of 150 uA at the five corners and 13.5% on the worst of ten samples at tt.
     - project rows output_stage_current and output_stage_current_mismatch (quiescent bench)
   * - 14
     - At ff and 85 C the cmfb1 pairs had 77 mV source-drain above the cm1 diode (0.85 V), x1 sat 71 mV high and the output stage carried 433 uA; the second-stage loop ran out of range.
     - serious
     - The cm1 diode and sinks are nfet_01v8_lvt, whose gate voltage falls with temperature as the detector's sources do (cm1 about 0.72 V at ff_1v62_85c, 0.24 V under the pairs' sources). ff_1v62_85c is a locked corner.
     - every row at ff_1v62_85c; injection_share
   * - 15
     - At ss, 1.62 V, -20 C with res and cap low, pm_differential was 54.4 degrees at code 15 and bank_covers_high 250.75 ns, on the schematic at commit 5c8b1d7.
     - serious
     - With the output stage at its full current the differential margin is set by the extracted core; see the crossings record for that case.
     - crossings record (doc/crossings.md), rows pm_differential and bank_covers_high
   * - 16
     - The diode-loaded cmfb2 error amplifier gave 7 to 11 dB of loop gain and held the output common mode 34 mV from vdd/2; after the first-stage repair it ran out of injection at ss, 1.62 V, -20 C (-81 mV).
     - minor
     - A preamplifier with resistor loads (gain about 14) ahead of the steering pair, whose 30 uA tail still bounds the injection; the class-AB mirror at L = 0.75 um and the keepers at 15 uA centre the injection. Within 5.5 mV at the five corners in the run at ea60553, pm_cm_stage2 70.1 degrees or more.
     - project rows output_common_mode and injection_share; pm_cm_stage2
   * - 17
     - The kit's MIM generator draws at most 30 um by 30 um, so a 47 um Miller capacitor would be drawn 41% small and fail LVS.
     - serious
     - Each Miller capacitor is four 23.5 um units, in the schematic and the layout.
     - LVS of nowra_ota (signoff/nowra_ota.toml)
   * - 18
     - xschem comments out the top cell's .subckt, so its leaf netlists could serve neither as the LVS schematic nor as a bias subcircuit for a deck.
     - serious
     - `make lvs-netlist` netlists the leaves with top_is_subckt set and writes the LVS schematic from them and nowra_ota above.
     - LVS of nowra_ota; dc_gain in signoff/nowra_ota.toml
   * - 19
     - Under a layout fault only nets labelled in the top cell can be probed, and signoff maps probes into an extracted cell only at the deck's top level.
     - minor
     - The tails, cmfb1's ta and tb, cmfb2's tail and nb, and cm2 are labelled on metal in the top cell; openloop, swing and quiescent place the op-amp at the deck's top level.
     - openloop and quiescent on the extracted core; the layout fault
   * - 20
     - startup released reset at 12 us, so on a mismatch sample the offset ramped the output and no figure came; offset was output-referred; bank.step_pct missed a falling step; no trim test caught interpolation from the wrong samples; drift's worst-of-two had no test.
     - minor
     - Reset held for the whole startup run with final values from an operating point; offset referred to the input through the closed-reset gain; step magnitudes; curved trim ramps and drift tests with unequal values in both orders.
     - starts_up, offset_sigma, bank_step; tests/trim.test and tests/bench.test
   * - 21
     - The first cascoded bias had no start-up path: vbnc and vbpc each needed the other, and with reset held the supply ramp left vref1 at 0.16 V and the outputs at 0.70 V, although every operating point was right.
     - serious
     - vbpc's sink has no cascode and vbnc's source takes its gate from the vbpc branch's own diode, so both need only vbn. The startup bench settles before the end of the ramp at the five corners.
     - starts_up at every corner
   * - 22
     - The drawn core's first floorplan put 108 fF on the preamplifier's load nodes and took pm_cm_stage2 to 49.1 degrees.
     - serious
     - The load resistors sit in the preamplifier's row (38 fF); 73 degrees at tt on the extracted core.
     - pm_cm_stage2 on the extracted core at every corner

   * - 23
     - rst_n released the synchroniser's set and the code flops' reset at once. With rst_n rising close to a clock edge and reset_req low, the code flops could go metastable while release_1 fell at the same edge, so the integrator would run with a mix of 6 and code_in that no later edge reloads.
     - serious
     - rst_n passes through one flop (rst_n_seen) before it lets go of the synchroniser and the code load, so the code flops hold their input at that edge. reset then falls on the third edge after rst_n rises.
     - ctrl_bench (rst_n mid-ramp and release sequences); logic slacks (the release of rst_n is a timed recovery path)
   * - 24
     - An unknown reset_req or rst_n takes nowra_ctrl's clocked branch in simulation and reads as released: with reset_req going X at 772 ns, between the two release edges, reset fell off the clock. The model read an unknown code as code 0 and ramped at 191.5 ns with no message.
     - moderate
     - In simulation only, nowra_ctrl shows reset as unknown while its set input is unknown. The model flags an unknown code or reset once and holds its outputs at vss.
     - ctrl_reset; the model's known-answer tests
   * - 25
     - The model's solver step was used exactly while its delay rounds to 1 ps, so a step of 0.0625 ns gave tau 0.8% long and 0.0015 ns 33% long. A code raised while running kept the bank voltage where the charge is shared.
     - minor
     - STEP_NS must be a whole number of picoseconds or the model stops at elaboration. A code change shares the charge of the plates that stay.
     - model_agrees; the model's known-answer tests
   * - 26
     - The model ignores the input common mode and gives exactly zero during reset, where the transistors give about -0.12 times the input. rst_n moves code about a nanosecond before reset closes (0.6 to 2.0 ns against 0.9 to 2.7 ns in static timing of the routed block).
     - minor
     - Written in the datasheet; no change.
     - none

The control logic and the model were read in the same way once built, working through reset_req and rst_n in every order, glitches shorter than a clock and across an edge, code_in changing near the release edge, power-up with no clock, X at time 0, the model's sign, time constant, step, clamp recovery and reset, with Icarus runs of each case and 20,000 random input changes on three seeds. Every release in the random runs came on the second edge after reset_req fell. Row 23 was found while the logic's benches were written, and rows 24 to 26 by that reading.

Not examined: overload recovery, the class-AB common-mode conductance under mismatch by calculation (the stability rows cover it at the corners), gate-level simulation of nowra_ctrl with delays, and metastability itself.
