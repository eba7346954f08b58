// nowra_ctrl outputs under rst_n, from unknown inputs and state

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real HALF_PERIOD_NS = 500.0 / 6.144;

    logic clk;
    logic rst_n;
    logic reset_req;
    logic [3:0] code_in;
    logic reset;
    logic [3:0] code;

    int unknown = 0;
    int samples = 0;

    nowra_ctrl ctrl (
        .clk(clk),
        .rst_n(rst_n),
        .reset_req(reset_req),
        .code_in(code_in),
        .reset(reset),
        .code(code)
    );

    task automatic sample(input string when);
        logic [4:0] bits;
        int count;
        bits = {reset, code};
        count = 0;
        foreach (bits[i]) if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
        samples++;
        if (count > 0) begin
            unknown += count;
            $display("unknown output at %0.3f ns (%s): reset %b, code %b", $realtime, when, reset, code);
        end
    endtask

    task automatic clocks(input int count, input string when);
        repeat (count) begin
            #(HALF_PERIOD_NS) clk = 1'b1;
            #1 if (when != "") sample(when);
            #(HALF_PERIOD_NS - 1.0) clk = 1'b0;
            #1 if (when != "") sample(when);
        end
    endtask

    initial begin
        // everything unknown, clock included
        #10;
        rst_n = 1'b0;
        #0.001 sample("rst_n just asserted");
        #1 sample("rst_n asserted, no clock");
        #40 sample("rst_n asserted, no clock");
        reset_req = 1'b1;
        #1 sample("rst_n asserted, reset_req high");
        reset_req = 1'b0;
        #1 sample("rst_n asserted, reset_req low");
        reset_req = 1'bx;
        clk = 1'b0;
        clocks(4, "rst_n asserted, clock running");

        // from a known running state
        code_in = 4'd10;
        reset_req = 1'b0;
        rst_n = 1'b1;
        clocks(6, "");
        if (reset !== 1'b0 || code !== 4'd10)
            $fatal(1, "the running state was not reached: reset %b, code %b", reset, code);

        // inputs unknown, then rst_n between edges
        code_in = 4'bxxxx;
        reset_req = 1'bx;
        clocks(2, "");
        #20;
        rst_n = 1'b0;
        #0.001 sample("rst_n just asserted from a running state");
        #1 sample("rst_n asserted from a running state");
        clocks(4, "rst_n asserted from a running state, clock running");
        rst_n = 1'bx;
        code_in = 4'd3;
        #1;
        rst_n = 1'b0;
        #1 sample("rst_n asserted after an unknown rst_n");
        clk = 1'bx;
        #1 sample("rst_n asserted, clock unknown");
        clk = 1'b0;
        clocks(2, "rst_n asserted after an unknown clock");

        $display("checked %0d output bits in %0d samples after rst_n was asserted", 5 * samples, samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
