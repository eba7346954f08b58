// nowra_integrator: real-number model of the fully differential active-RC integrator
//
// Each side's input current (v_in - v_g)/Rin charges the bank C(code) and the op-amp's
// input capacitance. The op-amp integrates, at its gain-bandwidth, the difference between
// its input and the input that would hold its output where it is, so its gain follows
// the measured compression and its output never passes SWING_V. In reset a resistor
// across each bank leaves the closed-reset gain on the output. With v(inp) > v(inn)
// the differential output falls at (inp - inn)/tau. Only the differential mode is
// solved, and the outputs sit at (vdd + vss)/2.
//
// Parameters come from block runs at the corner: A0 and GBW from the open-loop op-amp,
// SWING_V from the held op-amp driven past its rails, the LEVEL_ fractions from its DC
// sweep, CIN_F from its inputs swung in overload, Rin and the bank from their cells,
// and RESET_GAIN from the integrator with reset closed.

`timescale 1ns / 1ps

module nowra_integrator #(
    // defaults: the model bench's figures at tt_1v80_27c, except RESET_GAIN
    parameter real A0 = 54760.0,          // op-amp DC gain, V/V
    parameter real GBW_HZ = 40.81e6,      // op-amp gain-bandwidth
    parameter real RIN_OHM = 12.00e3,     // input resistor, each side
    parameter real CU_F = 850.4e-15,      // bank unit plate
    parameter real CIN_F = 715.8e-15,     // op-amp input capacitance, each side
    parameter real FIXED_UNITS = 18.0,    // always-on plates, in units
    parameter real WEIGHT0 = 1.0,         // code bit weights, in units
    parameter real WEIGHT1 = 2.0,
    parameter real WEIGHT2 = 4.0,
    parameter real WEIGHT3 = 8.0,
    parameter real SWING_V = 1.797,       // differential output saturation, +-V
    // output levels, as fractions of SWING_V, where the op-amp's DC gain vo/vin
    // has fallen 1, 3, 6, 10, 20, 40 and 60 dB below A0
    parameter real LEVEL_1DB = 0.65075,
    parameter real LEVEL_3DB = 0.78884,
    parameter real LEVEL_6DB = 0.86247,
    parameter real LEVEL_10DB = 0.91379,
    parameter real LEVEL_20DB = 0.97573,
    parameter real LEVEL_40DB = 0.99382,
    parameter real LEVEL_60DB = 0.99961,
    // V(outp, outn) / V(inp, inn) with reset closed, -0.120 at tt; 0 shorts the bank outright
    parameter real RESET_GAIN = 0.0,
    parameter real STEP_NS = 0.1          // solver step, whole picoseconds
) (
    input  real        vdd,
    input  real        vss,
    input  real        ibias,             // A into the pin
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  logic [3:0] code,
    input  logic       reset
);

    localparam real PI = 3.14159265358979;
    localparam real MIN_SUPPLY_V = 1.5;
    localparam real MIN_IBIAS_A = 5.0e-6;
    localparam integer KNEES = 8;
    localparam integer SOLVER_ITERATIONS = 200;
    localparam real SOLVER_TOLERANCE_V = 1.0e-13;

    // specified operating range; outside it the parameters no longer hold
    localparam real SUPPLY_LOW_V = 1.62;
    localparam real SUPPLY_HIGH_V = 1.98;
    localparam real IBIAS_LOW_A = 9.0e-6;
    localparam real IBIAS_HIGH_A = 11.0e-6;

    real dt;
    real wu;        // 2 pi GBW
    real cap;       // C(code), each side
    real vid;       // differential input
    real vg;        // differential virtual ground
    real vo;        // differential output
    real vc;        // differential voltage on the bank, vg - vo
    real vcm;
    logic powered;
    logic started;
    logic unknown;
    logic [3:0] running_code;
    logic range_warned;

    // compression curve: output level and DC gain drop in dB at each knee
    real knee_level [0:KNEES-1];
    real knee_drop_db [0:KNEES-1];
    real tail_hold;     // holding input at the last knee
    real tail_scale;    // its growth past the last knee, V per e-fold of the gap to SWING_V

    // bank
    function automatic real bank(input logic [3:0] value);
        bank = CU_F * (FIXED_UNITS + WEIGHT0 * value[0] + WEIGHT1 * value[1]
                       + WEIGHT2 * value[2] + WEIGHT3 * value[3]);
    endfunction

    // Differential input that holds the op-amp's output at x, and its slope. Between
    // knees the DC gain x/hold(x) falls linearly in dB. Past the last knee hold(x)
    // grows as -log(SWING_V - x), with its slope carried over, so the output never
    // passes SWING_V.
    function automatic integer knee_below(input real level);
        integer index;
        knee_below = 0;
        for (index = 1; index < KNEES; index++)
            if (level >= knee_level[index])
                knee_below = index;
    endfunction

    function automatic real drop_slope(input integer index);
        drop_slope = (knee_drop_db[index + 1] - knee_drop_db[index])
                     / (knee_level[index + 1] - knee_level[index]);
    endfunction

    function automatic real knee_hold(input real level);
        integer index;
        index = knee_below(level);
        knee_hold = level / A0 * 10.0 ** ((knee_drop_db[index] + drop_slope(index)
                                           * (level - knee_level[index])) / 20.0);
    endfunction

    function automatic real knee_hold_slope(input real level);
        integer index;
        index = knee_below(level);
        knee_hold_slope = knee_hold(level) * (1.0 / level + $ln(10.0) / 20.0 * drop_slope(index));
    endfunction

    function automatic real holding_input(input real x);
        real level;
        real hold;
        level = (x < 0.0) ? -x : x;
        if (level >= SWING_V)
            hold = 1.0e30;
        else if (level >= knee_level[KNEES - 1])
            hold = tail_hold + tail_scale * $ln((SWING_V - knee_level[KNEES - 1]) / (SWING_V - level));
        else if (level > 0.0)
            hold = knee_hold(level);
        else
            hold = 0.0;
        holding_input = (x < 0.0) ? -hold : hold;
    endfunction

    function automatic real holding_slope(input real x);
        real level;
        level = (x < 0.0) ? -x : x;
        if (level >= SWING_V)
            holding_slope = 1.0e30;
        else if (level >= knee_level[KNEES - 1])
            holding_slope = tail_scale / (SWING_V - level);
        else if (level > 0.0)
            holding_slope = knee_hold_slope(level);
        else
            holding_slope = 1.0 / A0;
    endfunction

    initial begin : setup
        real fractions [0:KNEES-1];
        real drops_db [0:KNEES-1];
        integer index;

        if (A0 <= 1.0 || GBW_HZ <= 0.0 || RIN_OHM <= 0.0 || CU_F <= 0.0 || CIN_F < 0.0 || SWING_V <= 0.0)
            $fatal(1, "nowra_integrator: A0 > 1, positive GBW_HZ, RIN_OHM, CU_F and SWING_V, and CIN_F >= 0 are required");
        if (RESET_GAIN > 0.0)
            $fatal(1, "nowra_integrator: RESET_GAIN = %g must be zero or negative", RESET_GAIN);

        // The delay below is rounded to the 1 ps precision, so dt must be a whole
        // number of picoseconds or the time constant is off by the rounding.
        if (STEP_NS < 0.001 || STEP_NS * 1000.0 != $rtoi(STEP_NS * 1000.0 + 0.5))
            $fatal(1, "nowra_integrator: STEP_NS = %g is not a whole number of picoseconds", STEP_NS);
        dt = STEP_NS * 1.0e-9;
        wu = 2.0 * PI * GBW_HZ;

        // knees
        fractions = '{0.0, LEVEL_1DB, LEVEL_3DB, LEVEL_6DB, LEVEL_10DB, LEVEL_20DB, LEVEL_40DB, LEVEL_60DB};
        drops_db = '{0.0, 1.0, 3.0, 6.0, 10.0, 20.0, 40.0, 60.0};
        for (index = 0; index < KNEES; index++) begin
            if (index > 0 && !(fractions[index] > fractions[index - 1] && fractions[index] < 1.0))
                $fatal(1, "nowra_integrator: the LEVEL_ fractions must rise from above 0 to below 1");
            knee_level[index] = fractions[index] * SWING_V;
            knee_drop_db[index] = drops_db[index];
        end
        tail_hold = 0.0;
        tail_scale = 0.0;
        begin : tail
            real last;
            last = knee_level[KNEES - 1];
            tail_hold = knee_hold(last - 1.0e-9 * last);
            tail_scale = knee_hold_slope(last - 1.0e-9 * last) * (SWING_V - last);
        end

        vg = 0.0;
        vo = 0.0;
        vc = 0.0;
        outp = 0.0;
        outn = 0.0;
        started = 1'b0;
        unknown = 1'b0;
        range_warned = 1'b0;
    end

    // Backward Euler on
    //   C d(vg - vo)/dt + Cin dvg/dt = (vid - vg) / Rin - g_reset (vg - vo)
    //   dvo/dt = -wu (vg + hold(vo))
    // The first gives vg = a + b vo at the new step. The second is then one equation
    // in the new vo, which rises monotonically, solved by Newton's method kept inside
    // a bracket by bisection.
    always #(STEP_NS) begin
        powered = (vdd - vss >= MIN_SUPPLY_V) && (ibias >= MIN_IBIAS_A);
        vcm = 0.5 * (vdd + vss);
        vid = inp - inn;

        if (powered && !range_warned && (vdd - vss < SUPPLY_LOW_V || vdd - vss > SUPPLY_HIGH_V
                                         || ibias < IBIAS_LOW_A || ibias > IBIAS_HIGH_A)) begin
            $warning("nowra_integrator: supply %g V or ibias %g A is outside 1.62 to 1.98 V and 9 to 11 uA",
                     vdd - vss, ibias);
            range_warned = 1'b1;
        end

        // An unknown code or reset is flagged once and holds the outputs at vss,
        // so that it cannot pass for a valid code in a chip simulation.
        if ($isunknown(reset) || (reset !== 1'b1 && $isunknown(code))) begin
            if (!unknown)
                $error("nowra_integrator: reset %b or code %b is unknown", reset, code);
            unknown = 1'b1;
            powered = 1'b0;
        end else begin
            unknown = 1'b0;
        end

        if (!powered) begin
            vg = 0.0;
            vo = 0.0;
            vc = 0.0;
            started = 1'b0;
        end else if (reset === 1'b1 && RESET_GAIN == 0.0) begin
            vo = 0.0;
            vg = 0.0;
            vc = 0.0;
            running_code = code;
            started = 1'b1;
        end else begin
            if (reset === 1'b1 || !started) begin
                running_code = code;
                started = 1'b1;
            end
            if (code !== running_code) begin
                $warning("nowra_integrator: code changed from %0d to %0d while the integrator runs",
                         running_code, code);

                // Plates that join carry no charge and plates that leave take theirs
                // with them, so only the charge of the plates kept is shared.
                vc = vc * bank(code & running_code) / bank(code);
                running_code = code;
            end
            cap = bank(code);

            begin : step
                real g_cap;
                real g_input;
                real g_in;
                real g_reset;
                real a;
                real b;
                real low;
                real high;
                real v;
                real v_next;
                real f;
                integer iteration;

                // The closed reset switch is the resistor that gives RESET_GAIN
                // against Rin, so the output settles to RESET_GAIN vid through it.
                g_cap = cap / dt;
                g_input = CIN_F / dt;
                g_in = 1.0 / RIN_OHM;
                g_reset = (reset === 1'b1) ? -1.0 / (RESET_GAIN * RIN_OHM) : 0.0;
                a = (g_cap * vc + g_input * vg + g_in * vid) / (g_cap + g_input + g_in + g_reset);
                b = (g_cap + g_reset) / (g_cap + g_input + g_in + g_reset);

                // f(v) = v - vo + dt wu (a + b v + hold(v)) = 0
                low = -SWING_V;
                high = SWING_V;
                v = vo;
                for (iteration = 0; iteration < SOLVER_ITERATIONS; iteration++) begin
                    f = v - vo + dt * wu * (a + b * v + holding_input(v));
                    if (f < SOLVER_TOLERANCE_V && f > -SOLVER_TOLERANCE_V)
                        break;
                    if (f > 0.0)
                        high = v;
                    else
                        low = v;
                    v_next = v - f / (1.0 + dt * wu * (b + holding_slope(v)));
                    if (!(v_next > low && v_next < high) || v_next == v)
                        v_next = 0.5 * (low + high);
                    v = v_next;
                end

                vo = v;
                vg = a + b * vo;
                vc = vg - vo;
            end
        end

        outp = powered ? vcm + 0.5 * vo : vss;
        outn = powered ? vcm - 0.5 * vo : vss;
    end

endmodule
