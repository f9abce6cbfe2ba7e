// ============================================================================
// frame_reference.svh      testbench clock and reference frame count
// ============================================================================
// Included in a testbench module that declares PERIOD, IDLE, MAX_WAIT and clk.

    int edge_index = 0;
    int entry_edge = IDLE;

    // the count moves before clk rises, so every process woken by the edge
    // sees the new cycle
    initial forever begin
        #(PERIOD / 2);
        edge_index++;
        clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    function automatic int frame_cycle();
        if (entry_edge == IDLE || edge_index < entry_edge)
            return IDLE;
        return (14 + edge_index - entry_edge) % 16;
    endfunction

    task automatic wait_for_cycle(input int cycle);
        int edges;
        edges = 0;
        do begin
            @(posedge clk);
            edges++;
            if (edges > MAX_WAIT)
                $fatal(1, "%m: the reference frame never reached cycle %0d", cycle);
        end while (frame_cycle() != cycle);
    endtask
