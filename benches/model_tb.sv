// ============================================================================
// model_tb.sv              transition levels and codes of the model
// ============================================================================
`timescale 1ns/1ps

module model_tb;

    localparam real PERIOD     = 625.0;
    localparam real SEARCH_FF  = 700.0;
    localparam int  BISECTIONS = 20;
    localparam real WINDOW_FF  = 16.0;
    localparam int  WINDOW_BISECTIONS = 14;
    localparam int  CODES      = 1024;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        dc = 0.0;
    logic       rst_top, exc_hi, exc_lo, comp_clk, done;
    logic [9:0] code, code_n, dout;

    onager_model dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------
    // dC changes only while the plates are held in reset, as on the bench.
    task automatic convert(input real imbalance_ff, output int result);
        wait (rst_top === 1'b1);
        dc = imbalance_ff * 1e-15;
        @(posedge done);
        @(negedge clk);
        if ($isunknown(dout))
            $fatal(1, "model_tb: DOUT is unknown after the conversion of %f fF", imbalance_ff);
        result = dout;
        @(negedge done);
    endtask

    // ------------------------------------------------------------------------
    // Transition levels
    // ------------------------------------------------------------------------
    // Level k is the least imbalance that codes to k or more, found by
    // bisection; a missing code gets the level of the next one.
    task automatic bisect(input int level, input real start_low, input real start_high,
                          input int count, output real found_low, output real found_high);
        int  result;
        real low, high, middle;

        low  = start_low;
        high = start_high;
        repeat (count) begin
            middle = (low + high) / 2.0;
            convert(middle, result);
            if (result >= level)
                high = middle;
            else
                low = middle;
        end
        found_low  = low;
        found_high = high;
    endtask

    // Each level is first sought in a 16 fF window from 2 fF below the one
    // before, at the full search's resolution; a level that ends at an edge
    // of its window is sought again over the whole range.
    task automatic transitions(input string path);
        integer handle;
        int     result;
        real    low, high, start, last;

        convert(-SEARCH_FF, result);
        if (result != 0)
            $fatal(1, "model_tb: %f fF codes to %0d, not 0", -SEARCH_FF, result);
        convert(SEARCH_FF, result);
        if (result != CODES - 1)
            $fatal(1, "model_tb: %f fF codes to %0d, not %0d", SEARCH_FF, result, CODES - 1);

        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        last = -SEARCH_FF;
        for (int level = 1; level < CODES; level++) begin
            if (level == 1) begin
                bisect(level, -SEARCH_FF, SEARCH_FF, BISECTIONS, low, high);
            end else begin
                start = last - 2.0;
                bisect(level, start, start + WINDOW_FF, WINDOW_BISECTIONS, low, high);
                if (low <= start || high >= start + WINDOW_FF)
                    bisect(level, -SEARCH_FF, SEARCH_FF, BISECTIONS, low, high);
            end
            last = (low + high) / 2.0;
            $fwrite(handle, "%0d %.6f\n", level, last);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------------------
    // Codes of listed imbalances
    // ------------------------------------------------------------------------
    task automatic codes(input string source, input string path);
        integer input_handle, output_handle, count;
        int     result;
        real    imbalance_ff;

        input_handle = $fopen(source, "r");
        if (input_handle == 0)
            $fatal(1, "model_tb: cannot read %s", source);
        output_handle = $fopen(path, "w");
        if (output_handle == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        count = 0;
        while ($fscanf(input_handle, "%f", imbalance_ff) == 1) begin
            convert(imbalance_ff, result);
            $fwrite(output_handle, "%.6f %0d\n", imbalance_ff, result);
            count++;
        end
        $fclose(input_handle);
        $fclose(output_handle);
        if (count == 0)
            $fatal(1, "model_tb: %s lists no imbalance", source);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string transitions_path, imbalances_path, codes_path;

        // a falling edge at time zero, which the asynchronous reset needs
        rst_n = 1'b0;
        #(3 * PERIOD) rst_n = 1'b1;

        if ($value$plusargs("transitions=%s", transitions_path))
            transitions(transitions_path);
        else if ($value$plusargs("imbalances=%s", imbalances_path)) begin
            if (!$value$plusargs("codes=%s", codes_path))
                $fatal(1, "model_tb: +imbalances needs +codes=FILE");
            codes(imbalances_path, codes_path);
        end else
            $fatal(1, "model_tb: give +transitions=FILE or +imbalances=FILE +codes=FILE");
        $finish;
    end

endmodule
