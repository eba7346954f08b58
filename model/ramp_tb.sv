// Real-number model at one code, stimulus as in the transistor benches

`timescale 1ns / 1ps

module ramp_tb #(
    parameter real A0 = 15000.0,
    parameter real GBW_HZ = 40.0e6,
    parameter real RIN_OHM = 12.25e3,
    parameter real CU_F = 0.85e-12,
    parameter real CIN_F = 0.0,
    parameter real WEIGHT0 = 1.0,
    parameter real WEIGHT1 = 2.0,
    parameter real WEIGHT2 = 4.0,
    parameter real WEIGHT3 = 8.0,
    parameter real SWING_V = 1.4,
    parameter real LEVEL_1DB = 0.45,
    parameter real LEVEL_3DB = 0.55,
    parameter real LEVEL_6DB = 0.65,
    parameter real LEVEL_10DB = 0.72,
    parameter real LEVEL_20DB = 0.82,
    parameter real LEVEL_40DB = 0.93,
    parameter real LEVEL_60DB = 0.98,
    parameter real RESET_GAIN = 0.0,
    parameter real VDD_V = 1.8,
    parameter real STEP_V = 0.1,          // differential source, without +stimulus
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

    real stimulus_times [$];
    real stimulus_values [$];
    integer wave;
    string path;

    nowra_integrator #(
        .A0(A0),
        .GBW_HZ(GBW_HZ),
        .RIN_OHM(RIN_OHM),
        .CU_F(CU_F),
        .CIN_F(CIN_F),
        .WEIGHT0(WEIGHT0),
        .WEIGHT1(WEIGHT1),
        .WEIGHT2(WEIGHT2),
        .WEIGHT3(WEIGHT3),
        .SWING_V(SWING_V),
        .LEVEL_1DB(LEVEL_1DB),
        .LEVEL_3DB(LEVEL_3DB),
        .LEVEL_6DB(LEVEL_6DB),
        .LEVEL_10DB(LEVEL_10DB),
        .LEVEL_20DB(LEVEL_20DB),
        .LEVEL_40DB(LEVEL_40DB),
        .LEVEL_60DB(LEVEL_60DB),
        .RESET_GAIN(RESET_GAIN),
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

    // differential source at time t in ns, linear between the stimulus points
    function automatic real source_at(input real t);
        integer index;
        real seconds;
        if (stimulus_times.size() == 0)
            return STEP_V;
        seconds = t * 1.0e-9;
        if (seconds <= stimulus_times[0])
            return stimulus_values[0];
        for (index = 1; index < stimulus_times.size(); index++)
            if (seconds <= stimulus_times[index])
                return stimulus_values[index - 1] + (stimulus_values[index] - stimulus_values[index - 1])
                       * (seconds - stimulus_times[index - 1]) / (stimulus_times[index] - stimulus_times[index - 1]);
        return stimulus_values[stimulus_values.size() - 1];
    endfunction

    // The model's inputs are ideal voltages, so the fixture's 50 ohm per side is
    // applied here as the divider it makes with Rin against the virtual ground.
    task automatic drive(input real source);
        real pin;
        pin = source * RIN_OHM / (RIN_OHM + SOURCE_OHM);
        inp = VDD_V / 2.0 + pin / 2.0;
        inn = VDD_V / 2.0 - pin / 2.0;
    endtask

    // +stimulus=PATH holds "time source" lines in s and V, times rising, as the
    // transistor deck's pwl source has them.
    initial begin : stimulus
        string stimulus_path;
        integer channel;
        integer count;
        real t;
        real value;

        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "ramp_tb: +wave=PATH is required");
        if ($value$plusargs("stimulus=%s", stimulus_path)) begin
            channel = $fopen(stimulus_path, "r");
            if (channel == 0)
                $fatal(1, "ramp_tb: cannot read %s", stimulus_path);
            while (!$feof(channel)) begin
                count = $fscanf(channel, "%f %f\n", t, value);
                if (count != 2)
                    $fatal(1, "ramp_tb: %s line %0d is not a time and a voltage",
                           stimulus_path, stimulus_times.size() + 1);
                if (stimulus_times.size() > 0 && !(t > stimulus_times[stimulus_times.size() - 1]))
                    $fatal(1, "ramp_tb: %s time %g does not rise", stimulus_path, t);
                stimulus_times.push_back(t);
                stimulus_values.push_back(value);
            end
            $fclose(channel);
            if (stimulus_times.size() < 2)
                $fatal(1, "ramp_tb: %s holds fewer than two points", stimulus_path);
        end

        wave = $fopen(path, "w");
        if (wave == 0)
            $fatal(1, "ramp_tb: cannot write %s", path);

        vdd = VDD_V;
        vss = 0.0;
        ibias = 10.0e-6;
        drive(source_at(0.0));
        code = CODE[3:0];
        reset = 1'b1;

        #(RELEASE_NS) reset = 1'b0;
    end

    // Each input is set half a step ahead of the model update that uses it.
    initial begin
        #(SOLVER_STEP_NS / 2.0);
        forever begin
            drive(source_at($realtime + SOLVER_STEP_NS / 2.0));
            #(SOLVER_STEP_NS);
        end
    end

    // Samples sit half a solver step after its updates, so none races the model,
    // and carry the time of the update they show.
    initial begin
        #(SOLVER_STEP_NS / 2.0);
        repeat ($rtoi(STOP_NS / SAMPLE_NS) + 1) begin
            $fwrite(wave, "%.9e %.9e\n", ($realtime - SOLVER_STEP_NS / 2.0) * 1.0e-9, outp - outn);
            #(SAMPLE_NS);
        end
        $fclose(wave);
        $finish;
    end

endmodule
