// Ramp of the real-number model at one code, stimulus as in the integrate bench

`timescale 1ns / 1ps

module ramp_tb #(
    parameter real A0 = 15000.0,
    parameter real GBW_HZ = 40.0e6,
    parameter real RIN_OHM = 12.25e3,
    parameter real CU_F = 0.85e-12,
    parameter real WEIGHT0 = 1.0,
    parameter real WEIGHT1 = 2.0,
    parameter real WEIGHT2 = 4.0,
    parameter real WEIGHT3 = 8.0,
    parameter real SWING_V = 1.4,
    parameter real VDD_V = 1.8,
    parameter real STEP_V = 0.1,          // differential input
    parameter real SOURCE_OHM = 50.0,     // fixture source, each side
    parameter integer CODE = 6,
    parameter real RELEASE_NS = 1000.0,
    parameter real STOP_NS = 3500.0,
    parameter real SAMPLE_NS = 1.0,
    parameter real SOLVER_STEP_NS = 0.1
);

    real vdd;
    real vss;
    real ibias;
    real inp;
    real inn;
    real outp;
    real outn;
    logic [3:0] code;
    logic reset;

    real pin_step;
    integer wave;
    string path;

    nowra_integrator #(
        .A0(A0),
        .GBW_HZ(GBW_HZ),
        .RIN_OHM(RIN_OHM),
        .CU_F(CU_F),
        .WEIGHT0(WEIGHT0),
        .WEIGHT1(WEIGHT1),
        .WEIGHT2(WEIGHT2),
        .WEIGHT3(WEIGHT3),
        .SWING_V(SWING_V),
        .STEP_NS(SOLVER_STEP_NS)
    ) dut (
        .vdd(vdd),
        .vss(vss),
        .ibias(ibias),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn),
        .code(code),
        .reset(reset)
    );

    // The model's inputs are ideal voltages, so the fixture's 50 ohm per side is
    // applied here as the divider it makes with Rin against the virtual ground.
    initial begin
        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "ramp_tb: +wave=PATH is required");
        wave = $fopen(path, "w");
        if (wave == 0)
            $fatal(1, "ramp_tb: cannot write %s", path);

        pin_step = STEP_V * RIN_OHM / (RIN_OHM + SOURCE_OHM);
        vdd = VDD_V;
        vss = 0.0;
        ibias = 10.0e-6;
        inp = VDD_V / 2.0 + pin_step / 2.0;
        inn = VDD_V / 2.0 - pin_step / 2.0;
        code = CODE[3:0];
        reset = 1'b1;

        #(RELEASE_NS) reset = 1'b0;
    end

    // Samples sit half a solver step after its updates, so none races the model.
    initial begin
        #(SOLVER_STEP_NS / 2.0);
        repeat ($rtoi(STOP_NS / SAMPLE_NS) + 1) begin
            $fwrite(wave, "%.9e %.9e\n", $realtime * 1.0e-9, outp - outn);
            #(SAMPLE_NS);
        end
        $fclose(wave);
        $finish;
    end

endmodule
