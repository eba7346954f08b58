Design review
=============

The plan of the integrator was read by reviewers who had no part in it, working from the specification and the plan alone by hand calculation from the kit's model files. A second reading of the plan and the specification added cases 10 to 12. After the first landing the circuit was read again with its benches run at the corners and at the crossings of the specification's ranges, which added cases 13 to 22, and the control logic and the model were read once built (cases 23 to 26). A review of the third landing with held-out runs (Middlebrook's double injection on the extracted core, the real devices' currents, the quiescent bench on mismatch samples at every corner, a wire-resistance extraction, placement mutations of the layout script and the model in overload) added cases 27 to 43; those about the drawing of the macro are open until it is drawn. Each finding below has its failing case, its severity, what was done, and the bench or run that covers it. Rows refer to the specification's rows by their names in the limits file.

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
     - Each fixed sink has 440 um2 of gate (W = 80 um, L = 5.5 um) and each cm1-driven sink 128 um2 (W = 42.6 um, L = 3 um); the input pair has 250 um2 per device. Before the headroom repair (row 33) they were 467 um2 (58.4 um by 8 um) and 117 um2 (29.2 um by 4 um), where an earlier text of this row gave 704 and 234 um2, sizes no landed schematic had. A first cut with 8 um2 cm1-driven sinks gave 57.6 nV/rtHz at tt (see the failures log). The CI run at commit 3cb7705 gave 34.0 nV/rtHz at the worst corner.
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
     - The cm1 diode and sinks are nfet_01v8_lvt, whose gate voltage falls with temperature as the detector's sources do. Before the headroom repair (row 33) cm1 sat 0.177 V under the cmfb1 pairs' sources at ff_1v62_85c (an earlier text of this row gave 0.24 V), which left the pairs 37 mV over Vdsat. ff_1v62_85c is a locked corner.
     - every row at ff_1v62_85c; injection_share; headroom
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

   * - 27
     - The second-stage loop ran out of range on mismatch samples away from tt: at ss_1v62_m20c the output common mode was 48.3 mV off on one sample and the injection 21.2%, and at ff_1v62_85c the output-stage current 19.7% off, while the mismatch rows ran at tt only.
     - serious
     - The class-AB mirror at L = 1 um (its gain moved 15% with supply and process at L = 0.5 and 0.75 um), the preamplifier pair at 40 um2 with 70 kohm loads, the output NMOS at W/L 60 (gm/Id about 13) with a 40 um2 vref1 replica, a 4x vbp reference and halved detector tails. The CI run at commit 3cb7705 gave 9.6%, 16.3% and 8.2 mV at the worst of ten samples at the five corners. The attempts are in the failures log.
     - output_stage_current_mismatch, injection_share_mismatch, output_common_mode_mismatch at every corner
   * - 28
     - The quiescent bench judged replicas driven by controlled-source copies of x1, the outputs and cm2, and averaged the two sides, so a sample with one side 20.7% high printed 13.5%.
     - serious
     - nowra_ota brings vsso_p, vsso_n, vddi_p and vddi_n out on their own ports, tied in nowra_integrator and labelled in the layout. The bench reads the real devices through 0 V sources after a 21 us transient and judges each side.
     - output_stage_current and injection_share rows, and their mismatch rows
   * - 29
     - With wire resistance extracted, the core's single vss spine put the output NMOS sources 11 mV above vss and took 14 to 19% off the output-stage current.
     - serious
     - Not mended in this drawing: the core is redrawn with wide straps and the output stage at the supply entry, and the wire-resistance review run comes with that drawing. The output NMOS sources now leave the core on their own ports, which that run will measure.
     - none yet (the redrawn macro and its review run)
   * - 30
     - offset_sigma reported 9.62 mV, the reset state's residue referred through the closed-reset gain, where the integrator's own input-referred offset has a sigma near 1 mV.
     - serious
     - offset.sp reads V(vgp, vgn) with reset open and the DC point held across each bank. Checked with a known 5 mV offset in a scratch copy, whose ramp stopped at the printed input. The CI run at commit 3cb7705 gave a sigma of 1.00 mV on 30 samples.
     - offset_sigma
   * - 31
     - The model clamped the output at the -6 dB gain point (1.04 V at ss_1v62_85c) where the transistors saturate at 1.62 V, so it recovered from overload about 0.5 us early, and model_agrees cannot see the op-amp. The model gave 0 in reset where the transistors give about -0.12 of the input.
     - serious
     - The model follows the held op-amp's measured DC transfer to its rails, carries the op-amp's input capacitance and the closed-reset gain, and two project rows compare it with the transistors on figures an ideal op-amp fails. The CI run at commit 3cb7705 gave 0.070% and 16.9 ns at the worst corners.
     - model_pulse and model_recovery at every corner
   * - 32
     - startup.settle_us read 0 at every corner, since the output common mode follows vdd/2 during the ramp; from a supply step with every node at 0 V the macro settles in about 0.9 us.
     - minor
     - The bench runs the ramp and a step through the package in one transient and prints the worse, each counted from its own end of the supply change and checked against the full-supply operating point. The CI run at commit 3cb7705 gave 1.22 us at the worst corner.
     - starts_up
   * - 33
     - At ff_1v62_85c the fixed first-stage sinks ran at -8 mV of Vds - Vdsat, the cm1 sinks at -2 mV and the cmfb1 pairs at 37 mV, and at ss_1v62_m20c the bias's vbpc sink sat in triode (8.3 uA in the vbpc and vbnc branches).
     - serious
     - Every sink and its reference at twice the W/L for the same area, the vbpc cascodes at L = 1 um with their wells on their sources, the vbpc sink at 5 uA under a half-density diode, and the vbnc branch without a cascode. The openloop bench prints each device's margin; the CI run at commit 3cb7705 gave 91.4 mV at the worst corner, and the bias's vbpc sink kept 87 mV at ss_1v62_m20c in a development operating point.
     - headroom at every corner
   * - 34
     - The layout script is a row placer and channel router whose name-sorted tracks leave the p and n nets of each pair with different loads (x1n 90.7 fF to vss against 39.5 fF on x1p).
     - serious
     - Not mended in this drawing; the core is redrawn about one axis. The model bench's input-capacitance check had to take the two sweep directions within 15% at ff_1v62_85c on this layout.
     - none yet (the redrawn core)
   * - 35
     - A non-centroid placement of the input pair passes LVS and nothing else sees it.
     - minor
     - Not mended in this drawing; the redrawn core's script will stop on unequal centroids.
     - none yet
   * - 36
     - make crossings judged the rows with the project's own TOML reader, judge and margin code, and its misses stood outside signoff/pending.
     - serious
     - make crossings runs signoff run on crossings/nowra_crossings.toml and writes signoff's own table into doc/crossings.md under a generated header; each miss is a row nowra_crossings:spec:ROW in signoff/pending.
     - make crossings (recorded)
   * - 37
     - The integrate bench's nowra_ctrl was a separate tt synthesis without the routed block's 11 clock and 4 hold buffers.
     - minor
     - make netlists runs the stock flow and writes nowra_ctrl's SPICE from its final netlist (34 cells), with each instance's pins checked against the kit's subcircuits.
     - integrates_typical, integrates
   * - 38
     - Documents described what was not built: sink areas and cm1's level in rows 8 and 14, the datasheet's code step (4% to 5.5%) and the missing ibias compliance.
     - minor
     - Rows 8 and 14 corrected; the datasheet gives the step from the bank bench and the ibias pin's level from the operating points.
     - reading at the next review
   * - 39
     - The output-stage current returns through vsso and vddi, which only the top cell will join to the supplies; a thin join would take several percent off the current unseen.
     - serious
     - Not built yet: nowra_integrator.spice ties the ports to vss and vdd, and the drawn top cell and its wire-resistance run come with the drawn macro.
     - none yet
   * - 40
     - Magic counts the metal4 over a MIM plate as coupling to its bottom plate, about 4.5% of every bank plate, which the bank's range cannot absorb once nowra_rc is extracted.
     - serious
     - Not built yet: the bank is still a schematic. The drawn network contacts each plate through a strip of vias.
     - none yet
   * - 41
     - The planted bank fault patches only the typing script and the schematic, so a drawn bank would hide it.
     - serious
     - Not built yet, with the drawn network.
     - none yet
   * - 42
     - model_recovery was undefined, and a figure of a few percent of an absolute crossing time would be nearly a clock.
     - serious
     - Defined as the time from the sign flip to the zero crossing after 1 us in clip with 0.5 V of input, model against transistors, in ns.
     - model_recovery
   * - 43
     - bank.sp probes a switch node inside nowra_bank through the whole integrator, which signoff cannot rename once the network is extracted.
     - serious
     - Not built yet, with the drawn network; the bank is still a schematic, where the probe works.
     - none yet
   * - 44
     - Documents allowed loads under 2 pF, gave no per-corner RIN_OHM or CU_F, and implied make crossings ran every crossing.
     - minor
     - 2 pF per side stated; both given per corner; the two unrun failing crossings named.
     - reading

The control logic and the model were read in the same way once built, working through reset_req and rst_n in every order, glitches shorter than a clock and across an edge, code_in changing near the release edge, power-up with no clock, X at time 0, the model's sign, time constant, step, clamp recovery and reset, with Icarus runs of each case and 20,000 random input changes on three seeds. Every release in the random runs came on the second edge after reset_req fell. Row 23 was found while the logic's benches were written, and rows 24 to 26 by that reading.

Not examined: overload recovery, the class-AB common-mode conductance under mismatch by calculation (the stability rows cover it at the corners), gate-level simulation of nowra_ctrl with delays, and metastability itself.
