// Reset test of the wake-up sequencer in Icarus, where every flip-flop starts unknown
`timescale 1ns / 1ps

module reset_test;

    localparam realtime PERIOD = 62.5ns;

    logic clk = 1'b0;
    logic pd;
    logic por;
    logic por_alone;
    logic [1:0] rst;
    logic [1:0] ready;

    int samples = 0;
    int unknown = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Unit 0 is cleared by pd, unit 1 by por with pd low
    wakeup by_pd (
        .clk  (clk),
        .pd   (pd),
        .por  (por),
        .rst  (rst[0]),
        .ready(ready[0])
    );

    wakeup by_por (
        .clk  (clk),
        .pd   (1'b0),
        .por  (por_alone),
        .rst  (rst[1]),
        .ready(ready[1])
    );

    task automatic sample(input string when);
        for (int unit = 0; unit < 2; unit++) begin
            samples += 2;
            if ($isunknown(rst[unit])) begin
                unknown++;
                $display("unknown rst of unit %0d %s at %0t", unit, when, $realtime);
            end
            if ($isunknown(ready[unit])) begin
                unknown++;
                $display("unknown ready of unit %0d %s at %0t", unit, when, $realtime);
            end
        end
    endtask

    task automatic sample_cycles(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clk);
            #1ns;
            sample(when);
        end
        @(negedge clk);
        sample(when);
    endtask

    initial begin
        #0.5ns;
        if (!$isunknown({rst, ready}))
            $display("note: outputs were known before any reset");

        // Power-up with pd high, and por alone
        pd = 1'b1;
        por = 1'b0;
        por_alone = 1'b1;
        #1ns;
        sample("at once after reset");
        sample_cycles(4, "in reset");
        por_alone = 1'b0;

        // Wake-up and after
        #7ns;
        pd = 1'b0;
        sample_cycles(40, "after release");

        // Power-down again
        pd = 1'b1;
        #1ns;
        sample("at once after pd");
        sample_cycles(4, "in power-down");

        $display("reset test: %0d output samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
