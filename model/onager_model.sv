// ============================================================================
// onager_model.sv          real-number converter around sar_logic
// ============================================================================
`timescale 1ns/1ps

module onager_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        dc,
    output logic       rst_top,
    output logic       exc_hi,
    output logic       exc_lo,
    output logic       comp_clk,
    output logic [9:0] code,
    output logic [9:0] code_n,
    output logic [9:0] dout,
    output logic       done
);
    import onager_parameters::*;

    real  vexc;
    real  exc;
    real  c_arm_p, c_arm_n, c_parasitic_p, c_parasitic_n;
    real  charge_p, charge_n;
    real  v_top_p, v_top_n, c_top_p, c_top_n;
    logic cmp;

    initial begin
        vexc = parameter_value("vexc");
        exc  = 0.0;
    end

    // excitation switch: between the two gates the electrode floats
    always @(exc_hi or exc_lo)
        if (exc_hi)
            exc = vexc;
        else if (exc_lo)
            exc = 0.0;

    onager_sensor sensor (
        .dc            (dc),
        .c_arm_p       (c_arm_p),
        .c_arm_n       (c_arm_n),
        .c_parasitic_p (c_parasitic_p),
        .c_parasitic_n (c_parasitic_n)
    );

    // P drivers take CODE, N drivers take CODE_N
    onager_dac #(.SIDE("p")) dac_p (.drive(code),   .vexc(vexc), .charge(charge_p));
    onager_dac #(.SIDE("n")) dac_n (.drive(code_n), .vexc(vexc), .charge(charge_n));

    onager_plate #(.SIDE("p")) plate_p (
        .rst_top     (rst_top),
        .exc         (exc),
        .c_arm       (c_arm_p),
        .c_parasitic (c_parasitic_p),
        .dac_charge  (charge_p),
        .v_top       (v_top_p),
        .c_top       (c_top_p)
    );

    onager_plate #(.SIDE("n")) plate_n (
        .rst_top     (rst_top),
        .exc         (exc),
        .c_arm       (c_arm_n),
        .c_parasitic (c_parasitic_n),
        .dac_charge  (charge_n),
        .v_top       (v_top_n),
        .c_top       (c_top_n)
    );

    onager_comparator comparator (
        .comp_clk (comp_clk),
        .v_p      (v_top_p),
        .v_n      (v_top_n),
        .c_top_p  (c_top_p),
        .c_top_n  (c_top_n),
        .cmp      (cmp)
    );

    sar_logic logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .rst_top  (rst_top),
        .exc_hi   (exc_hi),
        .exc_lo   (exc_lo),
        .comp_clk (comp_clk),
        .code     (code),
        .code_n   (code_n),
        .dout     (dout),
        .done     (done)
    );

endmodule
