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

![nowra_ota layout](plots/nowra_ota_layout.png)

## Driving the macro

Feed ibias from a current source, and bring the inputs in at vdd/2 from a low impedance (the benches use 50 ohm per side). In normal use reset and code come from nowra_ctrl:

- reset rises at once, without a clock, when rst_n falls or reset_req rises.
- reset falls on the second rising clock edge after reset_req falls, or on the third after rst_n rises, whichever is later. The two flops between reset_req and reset form the synchroniser for an asynchronous reset_req.
- code loads code_in on each clock edge while the synchroniser's first stage is set, which stops one edge before reset falls. The bank never changes while the integrator runs.
- rst_n sets code to 6, the untrimmed nominal code. When rst_n falls the code reaches 6 about a nanosecond before reset closes, which does no harm.

code_in must be synchronous to clk. In simulation, rst_n must fall after time 0 for the flops to leave X before the first clock edge, and an unknown rst_n or reset_req shows as an unknown reset.

## Trim

The production trim runs at code 6. With +100 mV differential on the inputs, reset is released and the time between the output magnitude crossing 0.1 V and 0.5 V is taken. The same is done at -100 mV, each ramp's direction is checked, and the two slope magnitudes are averaged so that the op-amp's offset cancels. Then tau = 100 mV / mean slope and code = round(24 x 250 ns / tau - 18), clamped to 0..15 and flagged when clamped. The procedure is trim/trim.tcl, and the trim bench runs it against the transistor integrator at each corner.

@TRIM@

![Trim codes per corner](plots/trim_corners.png)

## Figures

@FIGURES@

## Curves

@CURVES@

## Model

model/nowra_integrator.sv has the macro's ports, with real values for the analog pins (vdd, vss, ibias in amperes, inp, inn, outp, outn) and logic for code and reset. It solves the differential mode of

    C(code) d(vg - vo)/dt = (vid - vg)/Rin,   dvo/dt = -2 pi GBW vg - (2 pi GBW / A0) vo,   C(code) = Cu (18 + sum of weight_k code_k)

by backward Euler at a fixed step (STEP_NS, 0.1 ns by default), clamps vo to plus or minus SWING_V, and puts the outputs at (vdd + vss)/2 plus or minus vo/2. Reset holds vo at zero. A code change while reset is low shares the charge of the plates that stay and prints a warning. An unknown code or reset, a supply below 1.5 V or a bias below 5 uA holds the outputs at vss, and a supply or bias outside the operating conditions prints one warning. The input common mode and the output level during reset (about -0.12 times the input in the transistors) are not modelled.

Its parameters come from block simulations of the transistors at each corner, never from the ramp it is compared with. The model bench (benches/model.tcl) takes A0 and GBW from the open-loop op-amp, Rin from nowra_rin, Cu and the bit weights from nowra_bank, and SWING_V from the swing bench's method (the differential output where the incremental gain has fallen 6 dB), then compares the model's ramp with the transistors' at code 6.

@MODEL@

In a chip simulation, instantiate nowra_integrator with the parameters of the corner being simulated and drive reset and code from nowra_ctrl. The defaults are the typical corner's.

## Supply aggressor

@AGGRESSOR@
