// ============================================================================
// sar_logic.sv             conversion frame and SAR register
// ============================================================================
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       rst_top,
    output logic       exc_hi,
    output logic       exc_lo,
    output logic       comp_clk,
    output logic [9:0] code,
    output logic [9:0] code_n,
    output logic [9:0] dout,
    output logic       done
);

    localparam logic [9:0] MID_CODE = 10'd512;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    logic [1:0] release_sync;
    logic       running;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // ------------------------------------------------------------------------
    // Frame counter
    // ------------------------------------------------------------------------
    // Reset holds the counter at cycle 13, so the first edge after the
    // synchronised release starts cycle 14 and the first frame is whole.
    logic [3:0] cycle;
    logic [3:0] next_cycle;

    assign next_cycle = running ? cycle + 4'd1 : 4'd13;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= 4'd13;
        else        cycle <= next_cycle;

    // ------------------------------------------------------------------------
    // Rising-edge controls
    // ------------------------------------------------------------------------
    logic exc_hi_rise;
    logic exc_lo_rise;
    logic decide;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_top     <= 1'b1;
            exc_hi_rise <= 1'b0;
            exc_lo_rise <= 1'b0;
            decide      <= 1'b0;
            done        <= 1'b0;
        end else begin
            if (next_cycle == 4'd1)  rst_top <= 1'b0;
            if (next_cycle == 4'd15) rst_top <= 1'b1;

            if (next_cycle == 4'd2)  exc_hi_rise <= 1'b1;
            if (next_cycle == 4'd13) exc_hi_rise <= 1'b0;

            if (next_cycle == 4'd14) exc_lo_rise <= 1'b1;
            if (next_cycle == 4'd1)  exc_lo_rise <= 1'b0;

            // Cycle 15 decides on the grounded plates: the comparator's
            // reset that follows sets its integration nodes before the
            // plates float, also in the first frame after reset.
            decide <= (next_cycle >= 4'd2 && next_cycle <= 4'd11) || next_cycle == 4'd15;
            done   <= next_cycle == 4'd12;
        end

    // ------------------------------------------------------------------------
    // Falling-edge extensions
    // ------------------------------------------------------------------------
    // Each extension is set half a cycle before its rising-edge partner falls,
    // so the OR below never glitches.
    logic exc_hi_hold;
    logic exc_lo_hold;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            exc_hi_hold <= 1'b0;
            exc_lo_hold <= 1'b0;
        end else begin
            exc_hi_hold <= cycle == 4'd12;
            exc_lo_hold <= cycle == 4'd0;
        end

    assign exc_hi = exc_hi_rise | exc_hi_hold;
    assign exc_lo = exc_lo_rise | exc_lo_hold;

    // Enable changes only while clk is high, so the gated clock is clean
    assign comp_clk = decide & ~clk;

    // ------------------------------------------------------------------------
    // SAR register
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code <= MID_CODE;
        end else if (next_cycle >= 4'd3 && next_cycle <= 4'd12) begin
            code[4'd12 - next_cycle] <= cmp;
            if (next_cycle <= 4'd11) code[4'd11 - next_cycle] <= 1'b1;
        end else if (next_cycle == 4'd13) begin
            code <= MID_CODE;
        end

    assign code_n = ~code;

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                  dout <= 10'd0;
        else if (next_cycle == 4'd12) dout <= {code[9:1], cmp};

endmodule
