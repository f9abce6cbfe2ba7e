// ============================================================================
// sar_cosim.v              sar_logic packed for ngspice d_cosim
// ============================================================================
// The d_cosim shim tests output bits with an int shift, so no vector may be
// wider than 32 bits. The 35 outputs are split in two, and the Makefile
// checks the order in which Verilator emits them.
module sar_cosim (
    input  wire [2:0]  pins_in,
    output wire [23:0] pins_analog,
    output wire [10:0] pins_digital
);

    wire [9:0] code;
    wire [9:0] code_n;
    wire [9:0] dout;
    wire       rst_top, exc_hi, exc_lo, comp_clk, done;

    sar_logic logic_core (
        .clk      (pins_in[2]),
        .rst_n    (pins_in[1]),
        .cmp      (pins_in[0]),
        .rst_top  (rst_top),
        .exc_hi   (exc_hi),
        .exc_lo   (exc_lo),
        .comp_clk (comp_clk),
        .code     (code),
        .code_n   (code_n),
        .dout     (dout),
        .done     (done)
    );

    // The Verilated model starts with every flop at zero and sees no falling
    // RST_N at time zero, so the core is reset only at its first clock edge.
    // The outputs show the reset values while RST_N is low to cover that gap.
    localparam [23:0] RESET_ANALOG = {4'b1000, 10'd512, 10'd511};

    wire reset_held = ~pins_in[1];

    // d_cosim lists each vector from its most significant bit
    assign pins_analog  = reset_held ? RESET_ANALOG
                                     : {rst_top, exc_hi, exc_lo, comp_clk, code, code_n};
    assign pins_digital = reset_held ? 11'd0 : {dout, done};

endmodule
