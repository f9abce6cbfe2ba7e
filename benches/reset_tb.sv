// ============================================================================
// reset_tb.sv              reset values of sar_logic
// ============================================================================
`timescale 1ns/1ps

// sar_logic runs alone, so that CMP can be left unknown from power-up until
// the first decision, as the comparator's SR latch is.
module reset_tb;

    localparam real        PERIOD   = 625.0;
    localparam real        HALF     = PERIOD / 2;
    localparam real        SETTLE   = 0.001;
    localparam real        HOLD     = 1000.0;
    localparam int         IDLE     = -1;
    localparam int         MAX_WAIT = 40;
    localparam logic [9:0] MID_CODE = 10'd512;

    // two synchroniser stages: cycle 14 starts on the third rising edge
    // after the release
    localparam int ENTRY_EDGES = 3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       rst_top, exc_hi, exc_lo, comp_clk, done;
    logic [9:0] code, code_n, dout;

    sar_logic dut (.*);

    int unknown_outputs = 0;
    int reset_failures  = 0;
    int reset_checks    = 0;

    // ------------------------------------------------------------------------
    // Clock and reference frame
    // ------------------------------------------------------------------------
    `include "frame_reference.svh"

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    int seed = 11;

    initial cmp = 1'bx;

    always @(posedge comp_clk)
        cmp = $dist_uniform(seed, 0, 1);

    // ------------------------------------------------------------------------
    // Reset values
    // ------------------------------------------------------------------------
    task automatic check_output(input string name, input logic [9:0] value,
                                input logic [9:0] want, input string where);
        if ($isunknown(value)) begin
            $display("unknown %0.3f ns, %s: %s = %b", $realtime, where, name, value);
            unknown_outputs++;
        end else if (value !== want) begin
            $display("miss %0.3f ns, %s: %s = %b, reset value %b", $realtime, where, name,
                     value, want);
            reset_failures++;
        end
    endtask

    // one check a time step, however many events woke it
    realtime checked_at = -1.0;

    task automatic check_reset(input string where);
        if ($realtime == checked_at)
            return;
        checked_at = $realtime;
        check_output("RST_TOP",  10'(rst_top),  10'd1,     where);
        check_output("EXC_HI",   10'(exc_hi),   10'd0,     where);
        check_output("EXC_LO",   10'(exc_lo),   10'd0,     where);
        check_output("COMP_CLK", 10'(comp_clk), 10'd0,     where);
        check_output("CODE",     code,          MID_CODE,  where);
        check_output("CODE_N",   code_n,        ~MID_CODE, where);
        check_output("DOUT",     dout,          10'd0,     where);
        check_output("DONE",     10'(done),     10'd0,     where);
        reset_checks++;
    endtask

    // While RST_N is low, every event is followed by a check once its time
    // step has settled; the check is skipped if the event released the reset.
    string reset_name = "time zero";

    always @(rst_n or clk or rst_top or exc_hi or exc_lo or comp_clk or code or code_n
             or dout or done)
        if (rst_n !== 1'b1)
            #(SETTLE) if (rst_n === 1'b0) check_reset(reset_name);

    // ------------------------------------------------------------------------
    // Reset points
    // ------------------------------------------------------------------------
    task automatic release_reset();
        #(SETTLE) check_reset({reset_name, ", before release"});
        rst_n      = 1'b1;
        entry_edge = edge_index + ENTRY_EDGES;
    endtask

    // RST_N falls at an offset into a cycle of the second frame after the
    // last release, so DOUT holds a code, and is held for a given time.
    // Releases never fall on a clock edge.
    task automatic reset_at(input int cycle, input real offset, input real hold,
                            input string name);
        wait_for_cycle(cycle);
        wait_for_cycle(cycle);
        #(offset);
        reset_name = name;
        rst_n      = 1'b0;
        entry_edge = IDLE;
        #(hold - SETTLE) release_reset();
    endtask

    initial begin
        // RST_N starts unknown and falls at time zero, so the asynchronous
        // reset sees an edge
        rst_n = 1'b0;
        #(SETTLE) check_reset(reset_name);
        #(2.3 * PERIOD - 2 * SETTLE) release_reset();

        reset_at(0,  150.0, HOLD, "cycle 0, mid high half");
        reset_at(2,  0.0,   HOLD, "cycle 2, rising edge");
        reset_at(2,  HALF,  HOLD, "cycle 2, falling edge");
        reset_at(6,  100.0, HOLD, "cycle 6, mid high half");
        reset_at(6,  450.0, HOLD, "cycle 6, comparator clock high");
        reset_at(6,  350.0, 60.0, "cycle 6, pulse between edges");
        reset_at(12, 0.0,   HOLD, "cycle 12, rising edge");
        reset_at(12, 200.0, HOLD, "cycle 12, DONE high");
        reset_at(13, HALF,  HOLD, "cycle 13, falling edge");
        reset_at(13, 500.0, HOLD, "cycle 13, mid low half");
        reset_at(15, 50.0,  HOLD, "cycle 15, mid high half");

        wait_for_cycle(12);
        #(HALF);
        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
