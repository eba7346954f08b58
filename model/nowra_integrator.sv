// nowra_integrator: real-number model of the fully differential active-RC integrator
//
// Each side's input current (v_in - v_g)/Rin charges the bank C(code) between the
// virtual ground and the output, and the op-amp is a gain A0 with one pole, its
// gain-bandwidth GBW. The two equations are solved for the differential mode with
// backward Euler at a fixed step, and the output is clamped to the measured swing.
// With v(inp) > v(inn) the differential output falls at (inp - inn)/tau. Only the
// differential mode is modelled: the outputs sit at (vdd + vss)/2 and the input
// common mode is not checked.

`timescale 1ns / 1ps

module nowra_integrator #(
    // defaults: the model bench's figures at tt_1v80_27c
    parameter real A0 = 35300.0,          // op-amp DC gain, V/V
    parameter real GBW_HZ = 40.49e6,      // op-amp gain-bandwidth
    parameter real RIN_OHM = 12.00e3,     // input resistor, each side
    parameter real CU_F = 850.4e-15,      // bank unit plate
    parameter real FIXED_UNITS = 18.0,    // always-on plates, in units
    parameter real WEIGHT0 = 1.0,         // code bit weights, in units
    parameter real WEIGHT1 = 2.0,
    parameter real WEIGHT2 = 4.0,
    parameter real WEIGHT3 = 8.0,
    parameter real SWING_V = 1.241,       // differential output clamp, +-V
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

    // specified operating range; outside it the parameters no longer hold
    localparam real SUPPLY_LOW_V = 1.62;
    localparam real SUPPLY_HIGH_V = 1.98;
    localparam real IBIAS_LOW_A = 9.0e-6;
    localparam real IBIAS_HIGH_A = 11.0e-6;

    real dt;
    real wu;        // 2 pi GBW
    real wp;        // op-amp pole, wu / A0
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

    // bank
    function automatic real bank(input logic [3:0] value);
        bank = CU_F * (FIXED_UNITS + WEIGHT0 * value[0] + WEIGHT1 * value[1]
                       + WEIGHT2 * value[2] + WEIGHT3 * value[3]);
    endfunction

    initial begin
        if (A0 <= 1.0 || GBW_HZ <= 0.0 || RIN_OHM <= 0.0 || CU_F <= 0.0 || SWING_V <= 0.0)
            $fatal(1, "nowra_integrator: A0 > 1 and positive GBW_HZ, RIN_OHM, CU_F and SWING_V are required");

        // The delay below is rounded to the 1 ps precision, so dt must be a whole
        // number of picoseconds or the time constant is off by the rounding.
        if (STEP_NS < 0.001 || STEP_NS * 1000.0 != $rtoi(STEP_NS * 1000.0 + 0.5))
            $fatal(1, "nowra_integrator: STEP_NS = %g is not a whole number of picoseconds", STEP_NS);
        dt = STEP_NS * 1.0e-9;
        wu = 2.0 * PI * GBW_HZ;
        wp = wu / A0;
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
    //   C d(vg - vo)/dt = (vid - vg) / Rin
    //   dvo/dt = -wu vg - wp vo
    // The second gives vo in terms of the new vg, and the first then solves for vg.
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
        end else if (reset === 1'b1) begin
            // reset shorts the bank, and the op-amp holds both ends near zero
            vo = 0.0;
            vg = 0.0;
            vc = 0.0;
            running_code = code;
            started = 1'b1;
        end else begin
            if (!started) begin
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
                real k;
                real vo_next;
                real vg_next;
                k = 1.0 / (1.0 + dt * wp);
                // vo_next = k (vo - dt wu vg_next)
                // cap (vg_next - vo_next - vc) / dt = (vid - vg_next) / Rin
                vg_next = (cap / dt * (vc + k * vo) + vid / RIN_OHM)
                          / (cap / dt * (1.0 + k * dt * wu) + 1.0 / RIN_OHM);
                vo_next = k * (vo - dt * wu * vg_next);

                // A clamped output no longer holds the virtual ground, so the bank
                // charges against the fixed output and vg drifts toward vid.
                if (vo_next > SWING_V || vo_next < -SWING_V) begin
                    vo_next = (vo_next > 0.0) ? SWING_V : -SWING_V;
                    vg_next = (cap / dt * (vc + vo_next) + vid / RIN_OHM)
                              / (cap / dt + 1.0 / RIN_OHM);
                end
                vg = vg_next;
                vo = vo_next;
                vc = vg - vo;
            end
        end

        outp = powered ? vcm + 0.5 * vo : vss;
        outn = powered ? vcm - 0.5 * vo : vss;
    end

endmodule
