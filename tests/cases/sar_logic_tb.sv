// ============================================================================
// sar_logic_tb.sv          frame trace of sar_logic in Icarus
// ============================================================================
`timescale 1ns/1ps

module sar_logic_tb;

    localparam real PERIOD = 625.0;
    localparam real SAMPLE = 156.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'b0;
    logic       rst_top, exc_hi, exc_lo, comp_clk, done;
    logic [9:0] code, code_n, dout;

    logic [9:0] patterns [0:3];
    logic [9:0] pattern;
    logic       decision;
    integer     frame = 0;
    integer     edge_count = 0;
    integer     first, second, reset_edge, release_edge, last_edge;

    sar_logic dut (.*);

    // ------------------------------------------------------------------------
    // Clock and edge count
    // ------------------------------------------------------------------------
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            edge_count = edge_count + 1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Comparator pattern
    // ------------------------------------------------------------------------
    // The decision is valid only from just after the comparator clock rises to
    // just after the next rising clock edge, and inverted otherwise, so a
    // sample at the wrong edge takes the wrong value.
    function automatic integer trial_bit(input logic [9:0] value);
        trial_bit = -1;
        for (int bit_index = 9; bit_index >= 0; bit_index--)
            if (value[bit_index]) trial_bit = bit_index;
    endfunction

    always @(posedge comp_clk) begin
        #20 decision = pattern[trial_bit(code)];
        cmp = decision;
    end

    always @(posedge clk) #20 cmp = ~decision;

    always @(posedge done) begin
        frame = frame + 1;
        pattern = patterns[frame];
        $display("P %0d %0d", edge_count, pattern);
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    task automatic sample(input string phase);
        $display("S %0d %s %b %b %b %b %b %b %b %b", edge_count, phase,
                 rst_top, exc_hi, exc_lo, comp_clk, code, code_n, dout, done);
    endtask

    always @(posedge clk) #(SAMPLE) sample("H");
    always @(negedge clk) #(SAMPLE) sample("L");

    always @(comp_clk) $display("C %0.3f %b", $realtime, comp_clk);
    always @(exc_hi)   $display("E %0.3f exc_hi %b", $realtime, exc_hi);
    always @(exc_lo)   $display("E %0.3f exc_lo %b", $realtime, exc_lo);
    always @(rst_top)  $display("E %0.3f rst_top %b", $realtime, rst_top);

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("first=%d", first)) $fatal(1, "no +first");
        if (!$value$plusargs("second=%d", second)) $fatal(1, "no +second");
        if (!$value$plusargs("reset_edge=%d", reset_edge)) $fatal(1, "no +reset_edge");
        if (!$value$plusargs("release_edge=%d", release_edge)) $fatal(1, "no +release_edge");
        if (!$value$plusargs("last_edge=%d", last_edge)) $fatal(1, "no +last_edge");
        patterns[0] = first[9:0];
        patterns[1] = second[9:0];
        patterns[2] = first[9:0];
        patterns[3] = second[9:0];
        pattern = patterns[0];
        decision = 1'b0;
        $display("P %0d %0d", edge_count, pattern);

        // from unknown, so the asynchronous reset sees its edge at time zero
        rst_n = 1'b0;

        #100 sample("L");

        // release in the low half after edge 3
        wait (edge_count == 3);
        #400 rst_n = 1'b1;
        $display("R %0d 1", edge_count);

        // assert mid-cycle, then release in the low half after release_edge
        wait (edge_count == reset_edge);
        #100 rst_n = 1'b0;
        $display("R %0d 0", edge_count);
        #50 sample("A");
        wait (edge_count == release_edge);
        #400 rst_n = 1'b1;
        $display("R %0d 1", edge_count);

        wait (edge_count == last_edge);
        #(PERIOD - 1.0);
        $finish;
    end

endmodule
