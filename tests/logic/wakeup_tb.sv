// Self-checking testbench of the wake-up sequencer
`timescale 1ns / 1ps

module wakeup_tb;

    localparam realtime PERIOD = 62.5ns;
    localparam int      WAKE_EDGES = 26;
    localparam int      POR_UNITS = 32;

    logic clk;
    logic pd = 1'b0;
    logic por = 1'b0;
    logic rst;
    logic ready;

    logic                 por_pulse = 1'b0;
    logic [POR_UNITS-1:0] por_rst;
    logic [POR_UNITS-1:0] por_ready;

    int checks = 0;
    int failures = 0;
    int gated_edges;
    realtime wake_time;

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    wakeup dut (
        .clk  (clk),
        .pd   (pd),
        .por  (por),
        .rst  (rst),
        .ready(ready)
    );

    // Power-on units
    // These start from random flip-flop states (--x-initial unique with
    // +verilator+rand+reset+2) and see only por, with pd held low.
    for (genvar unit = 0; unit < POR_UNITS; unit++) begin : g_por
        wakeup dut (
            .clk  (clk),
            .pd   (1'b0),
            .por  (por_pulse),
            .rst  (por_rst[unit]),
            .ready(por_ready[unit])
        );
    end

    initial begin
        gated_edges = 0;
        forever @(posedge dut.gated_clk) gated_edges++;
    end

    task automatic check(input logic condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (rst %b, ready %b)", $realtime, what, rst, ready);
        end
    endtask

    // Rising edges until ready, counted from now
    task automatic count_edges(output int edges);
        edges = 0;
        while (!ready && edges < 2 * WAKE_EDGES) begin
            @(posedge clk);
            #1ns;
            edges++;
            if (!ready) check(rst, "rst high while counting");
        end
    endtask

    // pd released at a given point in the clock period
    task automatic release_at(input realtime offset, input string what);
        int      edges;
        realtime released;

        @(posedge clk);
        #(offset);
        pd = 1'b0;
        released = $realtime;
        fork
            count_edges(edges);
            begin
                @(posedge ready);
                wake_time = $realtime - released;
            end
        join
        check(edges == WAKE_EDGES, $sformatf("%s: ready after %0d edges", what, edges));
        check(!rst, $sformatf("%s: rst low with ready", what));
        check(wake_time > (WAKE_EDGES - 1) * PERIOD && wake_time <= WAKE_EDGES * PERIOD,
              $sformatf("%s: ready %0.1f ns after release", what, wake_time));
    endtask

    task automatic assert_pd(input realtime offset, input string what);
        @(posedge clk);
        #(offset);
        pd = 1'b1;
        #0.1ns;
        check(rst && !ready, $sformatf("%s: cleared at once", what));
    endtask

    initial begin
        int edges;
        int ready_before_por;
        int bad_units;
        int gated_mark;

        // pd rises with the supply
        #1ns;
        pd = 1'b1;

        // Power-on from random states
        #4ns;
        ready_before_por = $countones(por_ready);
        $display("Power-on units with ready high before por: %0d of %0d", ready_before_por, POR_UNITS);
        check(ready_before_por > 0 && ready_before_por < POR_UNITS,
              "power-on units start from mixed states");
        por_pulse = 1'b1;
        #0.1ns;
        check(por_ready == '0 && por_rst == '1, "por clears every power-on unit at once");
        #(3 * PERIOD);
        por_pulse = 1'b0;
        repeat (WAKE_EDGES - 1) begin
            @(posedge clk);
            #1ns;
            bad_units = $countones(por_ready) + $countones(~por_rst);
            check(bad_units == 0, $sformatf("%0d power-on units ready before a full count", bad_units));
        end
        @(posedge clk);
        #1ns;
        check(por_ready == '1 && por_rst == '0, "every power-on unit ready after a full count");

        // Power-down
        repeat (4) begin
            @(posedge clk);
            #1ns;
            check(rst && !ready, "held in power-down");
        end
        gated_mark = gated_edges;
        repeat (20) @(posedge clk);
        check(gated_edges == gated_mark,
              $sformatf("%0d gated clock edges in power-down", gated_edges - gated_mark));

        // Exact count, pd released early, mid and late in the period
        release_at(1ns, "release after the edge");
        assert_pd(20ns, "pd after ready");
        repeat (3) @(posedge clk);
        release_at(PERIOD / 2, "release at the falling edge");
        assert_pd(40ns, "pd after ready");
        release_at(PERIOD - 2ns, "release before the edge");

        // Stays ready
        gated_mark = gated_edges;
        repeat (100) @(posedge clk);
        #1ns;
        check(ready && !rst, "ready held 100 cycles on");
        check(gated_edges - gated_mark == 100, "gated clock runs when awake");

        // pd during the count
        assert_pd(10ns, "pd at the start");
        #(PERIOD);
        pd = 1'b0;
        repeat (12) @(posedge clk);
        #30ns;
        pd = 1'b1;
        #0.1ns;
        check(rst && !ready, "pd mid-count clears at once");
        repeat (2) @(posedge clk);
        #5ns;
        pd = 1'b0;
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after mid-count pd: %0d edges", edges));

        // Short pd pulses, between edges and across an edge
        @(posedge clk);
        #10ns;
        pd = 1'b1;
        #0.1ns;
        check(rst && !ready, "short pd pulse clears at once");
        #10ns;
        pd = 1'b0;
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after a 10 ns pulse: %0d edges", edges));

        @(posedge clk);
        #(PERIOD - 5ns);
        pd = 1'b1;
        #0.1ns;
        check(rst && !ready, "pulse across an edge clears at once");
        #10ns;
        pd = 1'b0;
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after a pulse across an edge: %0d edges", edges));

        @(posedge clk);
        #20ns;
        pd = 1'b1;
        #1ps;
        pd = 1'b0;
        #1ns;
        check(rst && !ready, "1 ps pd pulse clears");
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after a 1 ps pulse: %0d edges", edges));

        // por alone, then por during the count
        @(posedge clk);
        #15ns;
        por = 1'b1;
        #0.1ns;
        check(rst && !ready, "por clears at once");
        #(2 * PERIOD);
        por = 1'b0;
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after por: %0d edges", edges));
        por = 1'b1;
        #(PERIOD);
        por = 1'b0;
        repeat (10) @(posedge clk);
        #3ns;
        por = 1'b1;
        #0.1ns;
        check(rst && !ready, "por mid-count clears at once");
        #10ns;
        por = 1'b0;
        count_edges(edges);
        check(edges == WAKE_EDGES, $sformatf("full count after mid-count por: %0d edges", edges));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Watchdog
    initial begin
        #(5000 * PERIOD);
        $display("watchdog: bench did not finish");
        $fatal(1);
    end

endmodule
