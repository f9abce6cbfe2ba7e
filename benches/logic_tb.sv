// ============================================================================
// logic_tb.sv              self-checking SAR logic bench on the model
// ============================================================================
`timescale 1ns/1ps

module logic_tb;
    import onager_parameters::*;

    localparam real        PERIOD      = 625.0;
    localparam real        QUARTER     = PERIOD / 4;
    localparam real        SETTLE      = 0.001;
    localparam real        RESET_HOLD  = 1000.0;
    localparam real        EDGE_MARGIN = 1e-6;
    localparam real        SEARCH_FF   = 700.0;
    localparam int         IDLE        = -1;
    localparam int         MAX_WAIT    = 40;
    localparam logic [9:0] MID_CODE    = 10'd512;

    // Two synchroniser stages: cycle 14 starts on the third rising edge after
    // the release, and cycle 12 of that frame on the seventeenth.
    localparam int ENTRY_EDGES = 3;
    localparam int DONE_EDGES  = ENTRY_EDGES + 14;

    logic       clk = 1'b0;
    logic       rst_n;
    real        dc = 0.0;
    logic       rst_top, exc_hi, exc_lo, comp_clk, done;
    logic [9:0] code, code_n, dout;

    onager_model dut (.*);

    int failures    = 0;
    int conversions = 0;

    task automatic fail(input string message);
        $display("miss %0.3f ns: %s", $realtime, message);
        failures++;
    endtask

    // ------------------------------------------------------------------------
    // Clock and reference frame
    // ------------------------------------------------------------------------
    `include "frame_reference.svh"

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real vexc, v_cm_p, v_cm_n, ctop_p, ctop_n;
    real weight_p [10];
    real weight_n [10];

    string offset_names [7] = '{"offset_0p7", "offset_0p8", "offset_0p9", "offset_1p0",
                                "offset_1p1", "kick_pos", "kick_neg"};

    task automatic read_parameters();
        int    noise_uv;
        string name;

        vexc   = parameter_value("vexc");
        v_cm_p = parameter_value("v_cm_p");
        v_cm_n = parameter_value("v_cm_n");
        ctop_p = parameter_value("ctop_p");
        ctop_n = parameter_value("ctop_n");
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            weight_p[bit_index] = parameter_value($sformatf("w_p%0d", bit_index));
            weight_n[bit_index] = parameter_value($sformatf("w_n%0d", bit_index));
        end

        // The ideal code leaves out the comparator's offset, kick and noise,
        // so a parameter file or run that sets any of them is refused.
        if (!$value$plusargs("noise_uv=%d", noise_uv) || noise_uv != 0)
            $fatal(1, "logic_tb: run with +noise_uv=0");
        foreach (offset_names[index]) begin
            name = offset_names[index];
            if (parameter_value(name) != 0.0)
                $fatal(1, "logic_tb: %s must be zero in the parameter file", name);
        end
    endtask

    // ------------------------------------------------------------------------
    // Ideal successive approximation
    // ------------------------------------------------------------------------
    // charge of each side's DAC into its plate; P drivers invert CODE and
    // N drivers invert CODE_N
    function automatic real charge_p(input logic [9:0] value);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (!value[bit_index])
                sum += weight_p[bit_index] * vexc;
        return sum;
    endfunction

    function automatic real charge_n(input logic [9:0] value);
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (value[bit_index])
                sum += weight_n[bit_index] * vexc;
        return sum;
    endfunction

    // V(TOP_P) - V(TOP_N) at a trial code, plates released at the reset code
    function automatic real plate_difference(input real imbalance, input logic [9:0] trial);
        real v_p, v_n;
        v_p = v_cm_p + (imbalance * (vexc - v_cm_p) + charge_p(trial) - charge_p(MID_CODE))
                       / (ctop_p + imbalance);
        v_n = v_cm_n + (-imbalance * (vexc - v_cm_n) + charge_n(trial) - charge_n(MID_CODE))
                       / (ctop_n - imbalance);
        return v_p - v_n;
    endfunction

    function automatic logic [9:0] ideal_code(input real imbalance);
        logic [9:0] result;
        result = '0;
        for (int bit_index = 9; bit_index >= 0; bit_index--)
            if (plate_difference(imbalance, result | (10'd1 << bit_index)) > 0.0)
                result[bit_index] = 1'b1;
        return result;
    endfunction

    function automatic real smallest_margin(input real imbalance);
        logic [9:0] result;
        real        difference, smallest;
        result   = '0;
        smallest = vexc;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            difference = plate_difference(imbalance, result | (10'd1 << bit_index));
            if ((difference < 0.0 ? -difference : difference) < smallest)
                smallest = difference < 0.0 ? -difference : difference;
            if (difference > 0.0)
                result[bit_index] = 1'b1;
        end
        return smallest;
    endfunction

    // least imbalance in fF that codes to at least the given code
    function automatic real level_ff(input int target);
        real low, high, middle;
        low  = -SEARCH_FF;
        high = SEARCH_FF;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (ideal_code(middle * 1e-15) >= target)
                high = middle;
            else
                low = middle;
        end
        return high;
    endfunction

    // ------------------------------------------------------------------------
    // Expected frame of the applied imbalance
    // ------------------------------------------------------------------------
    real        applied_ff = 0.0;
    logic [9:0] expected_trial [10];
    logic [9:0] expected_code = MID_CODE;

    // An imbalance within a microvolt of a trial's balance point is moved by
    // 0.05 fF, because rounding in the model could flip that decision.
    task automatic apply(input real imbalance_ff);
        logic [9:0] result;
        int         moves;
        moves = 0;
        while (smallest_margin(imbalance_ff * 1e-15) < EDGE_MARGIN) begin
            imbalance_ff += 0.05;
            moves++;
            if (moves > 100)
                $fatal(1, "logic_tb: no imbalance near %f fF clears the code edges", imbalance_ff);
        end

        result = '0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            expected_trial[bit_index] = result | (10'd1 << bit_index);
            if (plate_difference(imbalance_ff * 1e-15, expected_trial[bit_index]) > 0.0)
                result[bit_index] = 1'b1;
        end
        expected_code = result;
        applied_ff    = imbalance_ff;
        dc            = imbalance_ff * 1e-15;
    endtask

    // ------------------------------------------------------------------------
    // Frame invariants, settled after every event
    // ------------------------------------------------------------------------
    logic [9:0] held_dout = 10'd0;

    task automatic check_state();
        int         cycle;
        logic       high;
        logic       want_rst_top, want_exc_hi, want_exc_lo, want_comp_clk, want_done;
        logic [9:0] want_code;
        cycle = frame_cycle();
        high  = clk;

        // excitation only onto floating plates
        if (rst_top !== 1'b0 && exc_hi !== 1'b0)
            fail("RST_TOP and EXC_HI high together");

        // reset and retrace at 512
        if ((rst_top !== 1'b0 || exc_hi !== 1'b1) && code !== MID_CODE)
            fail($sformatf("CODE %b while the plates are reset or unexcited", code));

        // decide on excited, settled plates, or on grounded ones in cycle 15
        if (comp_clk !== 1'b0 && (clk !== 1'b0 || !((exc_hi === 1'b1 && rst_top === 1'b0)
                                                   || (exc_hi === 1'b0 && rst_top === 1'b1))))
            fail("COMP_CLK high outside the low half of an excited or grounded cycle");

        // complementary DAC drive
        if (code_n !== ~code)
            fail($sformatf("CODE_N %b against CODE %b", code_n, code));

        // frame table or reset values
        if (cycle == IDLE) begin
            want_rst_top  = 1'b1;
            want_exc_hi   = 1'b0;
            want_exc_lo   = 1'b0;
            want_comp_clk = 1'b0;
            want_done     = 1'b0;
            want_code     = MID_CODE;
        end else begin
            want_rst_top  = cycle == 15 || cycle == 0 || edge_index == entry_edge;
            want_exc_hi   = (cycle >= 2 && cycle <= 12) || (cycle == 13 && high);
            want_exc_lo   = cycle >= 14 || cycle == 0 || (cycle == 1 && high);
            want_comp_clk = ((cycle >= 2 && cycle <= 11) || cycle == 15) && !high;
            want_done     = cycle == 12;
            if (cycle >= 2 && cycle <= 11)
                want_code = expected_trial[11 - cycle];
            else if (cycle == 12)
                want_code = expected_code;
            else
                want_code = MID_CODE;
        end
        if (rst_top !== want_rst_top)
            fail($sformatf("cycle %0d: RST_TOP %b, frame %b", cycle, rst_top, want_rst_top));
        if (exc_hi !== want_exc_hi)
            fail($sformatf("cycle %0d: EXC_HI %b, frame %b", cycle, exc_hi, want_exc_hi));
        if (exc_lo !== want_exc_lo)
            fail($sformatf("cycle %0d: EXC_LO %b, frame %b", cycle, exc_lo, want_exc_lo));
        if (comp_clk !== want_comp_clk)
            fail($sformatf("cycle %0d: COMP_CLK %b, frame %b", cycle, comp_clk, want_comp_clk));
        if (done !== want_done)
            fail($sformatf("cycle %0d: DONE %b, frame %b", cycle, done, want_done));
        if (code !== want_code)
            fail($sformatf("cycle %0d: CODE %b, trial %b at %.3f fF",
                           cycle, code, want_code, applied_ff));

        // DOUT steady outside cycle 12
        if (cycle == 12 && high)
            held_dout = dout;
        else if (dout !== held_dout) begin
            fail($sformatf("cycle %0d: DOUT moved from %0d to %0d", cycle, held_dout, dout));
            held_dout = dout;
        end
    endtask

    always @(clk or rst_n or rst_top or exc_hi or exc_lo or comp_clk or code or code_n
             or dout or done)
        #(SETTLE) check_state();

    // gate overlap shorts VEXC to VSS
    always @(exc_hi or exc_lo)
        if (exc_hi === 1'b1 && exc_lo === 1'b1)
            fail("EXC_HI and EXC_LO high together");

    // plates released onto a grounded electrode
    always @(negedge rst_top)
        if (exc_lo !== 1'b1 || exc_hi !== 1'b0)
            fail("RST_TOP fell without EXC_LO holding the electrode at VSS");

    // ------------------------------------------------------------------------
    // Reset control
    // ------------------------------------------------------------------------
    int release_edge = 0;
    int exc_lo_rise  = IDLE;
    int done_rise    = IDLE;

    task automatic assert_reset();
        rst_n      = 1'b0;
        entry_edge = IDLE;
        held_dout  = 10'd0;
    endtask

    task automatic release_reset();
        rst_n        = 1'b1;
        release_edge = edge_index;
        entry_edge   = edge_index + ENTRY_EDGES;
        exc_lo_rise  = IDLE;
        done_rise    = IDLE;
    endtask

    always @(posedge exc_lo)
        if (exc_lo_rise == IDLE)
            exc_lo_rise = edge_index;

    always @(posedge done)
        if (done_rise == IDLE)
            done_rise = edge_index;

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    // dC changes only while the plates are held in reset, as on the bench
    task automatic convert(input real imbalance_ff);
        wait_for_cycle(15);
        #(QUARTER) apply(imbalance_ff);
        wait_for_cycle(12);
        #(QUARTER);
        if (dout !== expected_code)
            fail($sformatf("%.3f fF: DOUT %0d, ideal code %0d", applied_ff, dout, expected_code));
        conversions++;
    endtask

    // RST_N in cycle 6 with the excitation high; a new imbalance is applied
    // while the plates are held, so a stale result cannot pass
    task automatic reset_in_cycle_6(input real offset_ns, input real imbalance_ff);
        wait_for_cycle(6);
        #(offset_ns) assert_reset();
        #(RESET_HOLD / 2) apply(imbalance_ff);
        #(RESET_HOLD / 2) release_reset();

        wait_for_cycle(12);
        #(QUARTER);
        if (exc_lo_rise != release_edge + ENTRY_EDGES)
            fail($sformatf("reset case: EXC_LO rose %0d edges after release, not %0d",
                           exc_lo_rise - release_edge, ENTRY_EDGES));
        if (done_rise != release_edge + DONE_EDGES)
            fail($sformatf("reset case: DONE rose %0d edges after release, not %0d",
                           done_rise - release_edge, DONE_EDGES));
        if (dout !== expected_code)
            fail($sformatf("reset case: %.3f fF: DOUT %0d, ideal code %0d",
                           applied_ff, dout, expected_code));
        conversions++;
    endtask

    // ------------------------------------------------------------------------
    // Imbalances
    // ------------------------------------------------------------------------
    real imbalances [$];

    // transitions that flip long runs of bits, the array split and the ends
    int carry_codes [16] = '{1, 2, 32, 64, 128, 256, 384, 480, 512, 544,
                             640, 768, 896, 992, 1022, 1023};

    task automatic list_imbalances();
        real level;
        int  seed;

        // whole range and beyond both ends
        imbalances.push_back(-SEARCH_FF);
        for (real value = -560.0; value <= 560.0; value += 2.9)
            imbalances.push_back(value);
        imbalances.push_back(SEARCH_FF);

        // around the reset code
        for (real value = -9.5; value <= 9.5; value += 0.37)
            imbalances.push_back(value);

        // either side of each carry
        foreach (carry_codes[index]) begin
            level = level_ff(carry_codes[index]);
            imbalances.push_back(level - 0.3);
            imbalances.push_back(level + 0.3);
        end

        // fixed-seed scatter
        seed = 7;
        repeat (60)
            imbalances.push_back($dist_uniform(seed, -520000, 520000) / 1000.0);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        int split;

        read_parameters();
        list_imbalances();
        split = imbalances.size() / 3;

        // RST_N starts unknown and falls at time zero, so the asynchronous
        // reset sees an edge
        assert_reset();
        #(2.3 * PERIOD) release_reset();

        for (int index = 0; index < split; index++)
            convert(imbalances[index]);

        reset_in_cycle_6(100.0, 321.7);
        for (int index = split; index < 2 * split; index++)
            convert(imbalances[index]);

        // in the low half, with the comparator clock high
        reset_in_cycle_6(450.0, -207.3);
        for (int index = 2 * split; index < imbalances.size(); index++)
            convert(imbalances[index]);

        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
