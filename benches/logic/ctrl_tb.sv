// nowra_ctrl driving the real-number integrator, self-checking

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real HALF_PERIOD_NS = 500.0 / 6.144;
    localparam real PERIOD_NS = 2.0 * HALF_PERIOD_NS;

    // model parameters, also used for the expected slopes
    localparam real A0 = 15000.0;
    localparam real GBW_HZ = 45.0e6;
    localparam real RIN_OHM = 12.25e3;
    localparam real CU_F = 0.85e-12;
    localparam real FIXED_UNITS = 18.0;
    localparam real SWING_V = 1.4;
    localparam real STEP_NS = 0.1;
    localparam real PI = 3.14159265358979;

    localparam real VDD_V = 1.8;
    localparam real VCM_V = 0.9;
    localparam real RAMP_START_NS = 500.0;
    localparam real RAMP_SPAN_NS = 2000.0;
    localparam real SLOPE_TOLERANCE = 0.02;
    localparam real CM_TOLERANCE_V = 1.0e-3;

    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic rst_n;
    logic reset_req;
    logic [3:0] code_in;
    logic reset;
    logic [3:0] code;

    real vdd;
    real vss;
    real ibias;
    real inp;
    real inn;
    real outp;
    real outn;

    int failures = 0;
    bit checking = 0;

    nowra_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .reset_req(reset_req),
        .code_in(code_in),
        .reset(reset),
        .code(code)
    );

    nowra_integrator #(
        .A0(A0),
        .GBW_HZ(GBW_HZ),
        .RIN_OHM(RIN_OHM),
        .CU_F(CU_F),
        .FIXED_UNITS(FIXED_UNITS),
        .WEIGHT0(1.0),
        .WEIGHT1(2.0),
        .WEIGHT2(4.0),
        .WEIGHT3(8.0),
        .SWING_V(SWING_V),
        .STEP_NS(STEP_NS)
    ) integrator (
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

    // 6.144 MHz; a stopped clock always rests low
    always begin
        #(HALF_PERIOD_NS);
        if (clock_on || clk) clk = ~clk;
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic real tau_of(input logic [3:0] value);
        real tau;
        tau = RIN_OHM * CU_F * (FIXED_UNITS + value);
        return tau * (1.0 + 1.0 / (2.0 * PI * GBW_HZ * tau));
    endfunction

    // expected reset and code
    //
    // After rst_n rises, one flop passes it on before the synchroniser starts, so
    // reset falls on the third edge after rst_n rises or the second after reset_req
    // falls, whichever is later. code loads on every edge before that one, except
    // the first edge after rst_n rises.
    int edges_req = 0;
    int edges_rst = 0;
    realtime last_edge = -1.0;
    realtime last_req_rise = -1.0;
    realtime last_rst_fall = -1.0;
    realtime last_code_change = -1.0;
    logic expect_reset = 1'b1;
    logic [3:0] expect_code = 4'd6;
    bit load_edge = 0;

    always @(posedge reset_req) begin
        edges_req = 0;
        last_req_rise = $realtime;
        if (checking) begin
            #0.001;
            if (last_edge >= last_req_rise)
                fail("a clock edge came before the reset_req check; the bench timing is wrong");
            if (reset !== 1'b1)
                fail($sformatf("reset is %b just after reset_req rose, before any clock edge", reset));
        end
    end

    always @(negedge reset_req) edges_req = 0;

    always @(negedge rst_n) begin
        edges_rst = 0;
        last_rst_fall = $realtime;
        expect_code = 4'd6;
        if (checking) begin
            #0.001;
            if (last_edge >= last_rst_fall)
                fail("a clock edge came before the rst_n check; the bench timing is wrong");
            if (reset !== 1'b1)
                fail($sformatf("reset is %b just after rst_n fell, before any clock edge", reset));
            if (code !== 4'd6)
                fail($sformatf("code is %0d just after rst_n fell, not 6", code));
        end
    end

    always @(posedge rst_n) edges_rst = 0;

    always @(posedge clk) begin
        bit released;
        logic reset_before;
        last_edge = $realtime;
        reset_before = reset;
        if (reset_req !== 1'b0) edges_req = 0;
        else if (edges_req < 100) edges_req++;
        if (rst_n !== 1'b1) edges_rst = 0;
        else if (edges_rst < 100) edges_rst++;

        released = edges_req >= 2 && edges_rst >= 3;
        load_edge = edges_rst >= 2 && !released;
        expect_reset = !released;
        if (rst_n !== 1'b1) expect_code = 4'd6;
        else if (load_edge) expect_code = code_in;

        if (checking) begin
            #1;
            if (reset !== expect_reset)
                fail($sformatf("reset is %b after edge %0d since reset_req fell and %0d since rst_n rose, expected %b",
                               reset, edges_req, edges_rst, expect_reset));
            if (code !== expect_code)
                fail($sformatf("code is %0d after the edge, expected %0d", code, expect_code));
            if (reset_before === 1'b1 && reset === 1'b0 && last_code_change > last_edge - PERIOD_NS + 2.0)
                fail($sformatf("code moved %.3f ns before reset fell, less than a clock",
                               last_edge - last_code_change));
        end
    end

    // reset and code move only when they may
    always @(reset) begin
        if (checking) begin
            if (reset === 1'b1) begin
                if ($realtime != last_req_rise && $realtime != last_rst_fall)
                    fail("reset rose with neither reset_req rising nor rst_n falling");
            end else if (reset === 1'b0) begin
                if ($realtime != last_edge)
                    fail("reset fell between clock edges");
                else if (expect_reset !== 1'b0)
                    fail($sformatf("reset fell on edge %0d after reset_req fell and %0d after rst_n rose",
                                   edges_req, edges_rst));
            end else begin
                fail($sformatf("reset went to %b", reset));
            end
        end
    end

    always @(code) begin
        last_code_change = $realtime;
        if (checking && $realtime != last_rst_fall && !($realtime == last_edge && load_edge))
            fail($sformatf("code moved to %0d at a time it must hold (reset %b)", code, reset));
    end

    // measurements
    task automatic check_common_mode(input string label);
        if (outp - VCM_V > CM_TOLERANCE_V || VCM_V - outp > CM_TOLERANCE_V
            || outn - VCM_V > CM_TOLERANCE_V || VCM_V - outn > CM_TOLERANCE_V)
            fail($sformatf("%s: outputs at %.4f V and %.4f V, not at the %.2f V common mode",
                           label, outp, outn, VCM_V));
    endtask

    task automatic wait_release(input string label, input int max_edges);
        int count;
        for (count = 0; count < max_edges; count++) begin
            @(posedge clk);
            #1;
            if (reset === 1'b0) return;
            check_common_mode({label, ", reset closed"});
        end
        fail($sformatf("%s: reset still high %0d edges after the release", label, max_edges));
    endtask

    task automatic check_ramp(input string label, input real vid, input logic [3:0] held);
        real expected;
        real first;
        real second;
        real slope;

        expected = -vid / tau_of(held);
        if (code !== held)
            fail($sformatf("%s: code %0d at the release, expected %0d", label, code, held));
        if (outp - outn > 5.0e-3 || outn - outp > 5.0e-3)
            fail($sformatf("%s: ramp starts from %.4f V, not from zero", label, outp - outn));

        #(RAMP_START_NS);
        first = outp - outn;
        #(RAMP_SPAN_NS);
        second = outp - outn;
        slope = (second - first) / (RAMP_SPAN_NS * 1.0e-9);
        $display("%s: code %0d, inp - inn %.1f mV, ramp %.5f V/us against %.5f V/us", label, held,
                 vid * 1.0e3, slope * 1.0e-6, expected * 1.0e-6);

        if (vid > 0.0 && !(slope < 0.0))
            fail($sformatf("%s: inp above inn must make outp - outn fall, it moved %.5f V/us", label, slope * 1.0e-6));
        else if (vid < 0.0 && !(slope > 0.0))
            fail($sformatf("%s: inp below inn must make outp - outn rise, it moved %.5f V/us", label, slope * 1.0e-6));
        else if (slope / expected - 1.0 > SLOPE_TOLERANCE || 1.0 - slope / expected > SLOPE_TOLERANCE)
            fail($sformatf("%s: ramp %.5f V/us is off %.5f V/us by more than %.0f %%", label,
                           slope * 1.0e-6, expected * 1.0e-6, SLOPE_TOLERANCE * 100.0));
        if (code !== held)
            fail($sformatf("%s: code %0d at the end of the run, expected %0d", label, code, held));
    endtask

    task automatic set_input(input real vid);
        inp = VCM_V + 0.5 * vid;
        inn = VCM_V - 0.5 * vid;
    endtask

    task automatic after_edge(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
    endtask

    initial begin
        vdd = VDD_V;
        vss = 0.0;
        ibias = 10.0e-6;
        set_input(0.0);
        rst_n = 1'b1;
        reset_req = 1'b1;
        code_in = 4'd9;

        // power-up reset after time 0
        #50;
        checking = 1;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #20;
        rst_n = 1'b1;

        // code follows code_in while reset_req holds reset
        repeat (3) @(posedge clk);
        #20;
        code_in = 4'd3;
        repeat (2) @(posedge clk);
        #1;
        if (code !== 4'd3) fail($sformatf("code %0d does not follow code_in 3 while reset is high", code));
        #20;
        code_in = 4'd5;
        after_edge(20);
        check_common_mode("before the first release");

        // first run, with code_in moving about
        set_input(0.05);
        reset_req = 1'b0;
        wait_release("first release", 4);
        fork
            check_ramp("first run", 0.05, 4'd5);
            begin
                #300;
                code_in = 4'd10;
                @(posedge clk);
                code_in = 4'd15;
                repeat (2) @(posedge clk);
                #70;
                code_in = 4'd0;
                @(posedge clk);
                code_in = 4'd5;
                #(HALF_PERIOD_NS);
                code_in = 4'd1;
            end
        join

        // reset_req with the clock stopped
        clock_on = 1'b0;
        #(2.0 * PERIOD_NS);
        reset_req = 1'b1;
        #1;
        check_common_mode("reset_req with no clock");
        code_in = 4'd12;
        #300;
        if (reset !== 1'b1) fail("reset let go while the clock was stopped");
        if (code !== 4'd5) fail($sformatf("code moved to %0d with no clock edge", code));
        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        #20;

        // second run, rising, with code_in moved after the capture edge
        set_input(-0.03);
        reset_req = 1'b0;
        after_edge(20);
        code_in = 4'd2;
        wait_release("second release", 3);
        code_in = 4'd12;
        check_ramp("second run", -0.03, 4'd12);

        // short reset_req pulse between edges
        after_edge(30);
        reset_req = 1'b1;
        #1;
        check_common_mode("short reset_req pulse");
        #39;
        reset_req = 1'b0;
        wait_release("release after a short pulse", 4);
        check_ramp("run after a short pulse", -0.03, 4'd12);

        // short pulse across an edge, with a new code_in waiting
        code_in = 4'd7;
        #(3.0 * PERIOD_NS);
        if (code !== 4'd12) fail($sformatf("code moved to %0d during the run", code));
        after_edge(PERIOD_NS - 30.0);
        reset_req = 1'b1;
        #60;
        reset_req = 1'b0;
        wait_release("release after a pulse across an edge", 4);
        check_ramp("run after a pulse across an edge", -0.03, 4'd7);

        // rst_n in the middle of a ramp
        after_edge(50);
        if (outp - outn < 0.1) fail("the run before rst_n has not ramped far enough to test the return");
        rst_n = 1'b0;
        #1;
        check_common_mode("rst_n in the middle of a ramp");
        code_in = 4'd0;
        repeat (3) @(posedge clk);
        #20;
        set_input(0.05);
        rst_n = 1'b1;
        wait_release("release after rst_n", 5);
        check_ramp("run after rst_n", 0.05, 4'd0);

        checking = 0;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
