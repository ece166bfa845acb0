// The wake-up sequencer holds the modulator in reset for a counted time after power-down ends.
// pd or por clears it asynchronously, so rst goes high and ready low at once, and after the
// release a two-flop synchroniser and a 24-cycle count raise ready on the 26th rising clock edge.
// The por input is there because with pd tied low during the supply ramp nothing cleared the flip-flops,
// and the count could come up at its end value with ready already high.

`timescale 1ns / 1ps

module wakeup #(
    parameter int unsigned WAIT = 24
) (
    input  logic clk,
    input  logic pd,
    input  logic por,
    output logic rst,
    output logic ready
);

    localparam int unsigned WIDTH = $clog2(WAIT + 1);

    logic                   clear;
    logic                   gated_clk;
    logic [1:0]             released;
    logic [WIDTH-1:0]       count;
    logic                   awake;

    assign clear = pd | por;

    // Clock gate
    // Synthesis gets the kit's clock-gate cell. Simulation uses the same latch and AND gate
    // because Verilator can't run the cell's UDP model.
`ifdef SYNTHESIS
    sg13g2_lgcp_1 clock_gate (
        .CLK (clk),
        .GATE(~clear),
        .GCLK(gated_clk)
    );
`else
    logic enable;

    always_latch
        if (!clk) enable = ~clear;

    assign gated_clk = clk & enable;
`endif

    // Release synchroniser
    always_ff @(posedge gated_clk or posedge clear)
        if (clear) released <= '0;
        else       released <= {released[0], 1'b1};

    // Wake-up count
    // While released[1] is low these flops load their reset value, so a clear that ends
    // near a clock edge can't upset them. Only the synchroniser sees that race.
    always_ff @(posedge gated_clk or posedge clear)
        if (clear) begin
            count <= '0;
            awake <= 1'b0;
        end else if (released[1] && !awake) begin
            count <= count + 1'b1;
            if (count == WIDTH'(WAIT - 1)) awake <= 1'b1;
        end

    assign ready = awake;
    assign rst   = ~awake;

endmodule
