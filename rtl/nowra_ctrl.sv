// nowra_ctrl: reset release and trim code hold for nowra_integrator
//
// reset is set at once, with no clock, while rst_n is low or reset_req is high. A
// two-flop synchroniser releases it on the second rising clock edge after reset_req
// falls, or on the third after rst_n rises, whichever is later. code loads code_in on
// the edges while the first stage is set, so it is settled one clock before reset
// falls and holds while the integrator runs. rst_n returns code to 6, the untrimmed
// nominal code, within about a nanosecond of reset closing. code_in must be
// synchronous to clk.

`timescale 1ns / 1ps

module nowra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reset_req,
    input  logic [3:0] code_in,
    output logic       reset,
    output logic [3:0] code
);

    localparam logic [3:0] NOMINAL_CODE = 4'd6;

    logic rst_n_seen;
    logic hold_n;
    logic release_1;
    logic release_2;

    // rst_n is taken through one flop before it lets go of the synchroniser and
    // the code load. Released straight into both, an rst_n edge close to a clock
    // edge could leave code a mix of 6 and code_in that the next edge never
    // reloads. The code registers now see a held D at that edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_n_seen <= 1'b0;
        end else begin
            rst_n_seen <= 1'b1;
        end
    end

    assign hold_n = rst_n_seen & ~reset_req;

    // reset synchroniser, set asynchronously
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            release_1 <= 1'b1;
            release_2 <= 1'b1;
        end else begin
            release_1 <= 1'b0;
            release_2 <= release_1;
        end
    end

`ifdef SYNTHESIS
    assign reset = release_2;
`else
    // An unknown rst_n or reset_req takes the clocked branch above and would
    // read as released, so the simulation shows reset as unknown instead.
    assign reset = $isunknown(hold_n) ? 1'bx : release_2;
`endif

    // trim code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= NOMINAL_CODE;
        end else if (release_1 && rst_n_seen) begin
            code <= code_in;
        end
    end

endmodule
