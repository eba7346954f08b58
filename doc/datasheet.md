# nowra-integrator datasheet

nowra-integrator is a fully differential active-RC integrator for the first stage of a continuous-time delta-sigma audio ADC on SKY130. It runs from 1.62 V to 1.98 V and from -20 C to 85 C, draws about 1.09 mA at 1.8 V and 27 C, and integrates with a time constant that is trimmed to 250 ns by a 4-bit code. The figure of each row of the specification is in the README's results table. This page covers the pins, the operation and the trim.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| ibias | input | 10 uA bias current into the pin (an NMOS diode to vss inside) |
| inp, inn | input | signal through the 12 kohm input resistors, common mode vdd/2 |
| outp, outn | output | differential output, common mode vdd/2, load up to 2 pF per side |
| code3..code0 | input | bank code, 0 to 15, CMOS levels; tau grows with the code |
| reset | input | high closes the reset switch across each side's bank |

The integrator's polarity is fixed: with v(inp) > v(inn), V(outp) - V(outn) ramps down, d(outp - outn)/dt = -(inp - inn)/tau.

## Operation

Each side's integrating capacitor is (18 + code) unit MIM plates of 0.85 pF, from the output to that side's virtual ground, so the time constant is Rin (18 + code) Cu plus about 4 ns from the op-amp's finite bandwidth. At tt, code 6 gives about 250 ns, and each code step moves tau by 4% to 5.5%. Plates of a clear bit are held at the output by a weak transmission gate, so they carry no charge, and their switch's isolated p-well is pulled to vss so that no junction forward-biases at full swing.

With reset high, a 1 kohm path across each side's bank discharges it and the output settles near zero differential. Releasing reset starts the integration. The code must be held steady while reset is low.

The op-amp holds the class-AB gate level at vref1, the gate voltage of a replica of the output NMOS, so the output stage's current follows the bias current at every corner (150 uA per side, within 4.2% over the five sign-off corners). A second common-mode loop trims the output level to vdd/2 by injecting at most 30 uA per side, and holds it within 5.5 mV. The op-amp core is a drawn hard cell; its layout is shown below.

![nowra_ota layout, 260 um by 286 um](plots/nowra_ota_layout.png)

![Ramp after reset release, +100 mV, code 6, tt](plots/ramp_tt.png)

![Differential loop gain at tt for code 0, code 15 and reset closed](plots/loop_dm_tt.png)

Both plots come from `make plots`, which runs the integrate and loop_dm benches at tt_1v80_27c on the extracted op-amp core and draws them with doc/plots/plots.py; they were made at commit 9177202. The layout picture comes from `make layout-plot` on the layout of commit 397fb1c.

## Trim

The production trim runs at code 6. With +100 mV differential on the inputs, reset is released and the time between the output magnitude crossing 0.1 V and 0.5 V is taken. The same is done at -100 mV, each ramp's direction is checked, and the two slope magnitudes are averaged so that the op-amp's offset cancels. Then tau = 100 mV / mean slope and code = round(24 x 250 ns / tau - 18), clamped to 0..15 and flagged when clamped. The procedure is trim/trim.tcl, and benches/trim.tcl runs it against the transistor integrator at each corner.

In the run `bash .ci/run` on a fresh clone of commit 397fb1c (extracted op-amp core) the trim landed as follows.

| Corner | Code | tau after trim |
|---|---|---|
| tt_1v80_27c | 6 | 249.9 ns |
| ss_1v62_85c | 0 | 246.9 ns |
| ss_1v62_m20c | 1 | 246.8 ns |
| ff_1v98_m20c | 14 | 246.7 ns |
| ff_1v62_85c | 13 | 252.7 ns |
