// ============================================================================
// comparator.sv            FIA comparator: offset, kickback and noise
// ============================================================================
`timescale 1ns/1ps

// Decides at the rising comparator clock and holds, as the SR latch does.
// CMP is high when V(TOP_P) - V(TOP_N), with the kick and the noise, lies
// above the offset at the plates' common mode.
module onager_comparator (
    input  logic comp_clk,
    input  real  v_p,
    input  real  v_n,
    input  real  c_top_p,
    input  real  c_top_n,
    output logic cmp
);
    import onager_parameters::*;

    // offset measured at 0.7 V to 1.1 V input common mode
    localparam int  POINTS   = 5;
    localparam real CM_FIRST = 0.7;
    localparam real CM_STEP  = 0.1;

    real    offset [POINTS];
    real    kick_pos;
    real    kick_neg;
    real    kick_imbalance;
    real    noise_rms;
    integer seed;

    initial begin
        int noise_uv;
        offset[0] = parameter_value("offset_0p7");
        offset[1] = parameter_value("offset_0p8");
        offset[2] = parameter_value("offset_0p9");
        offset[3] = parameter_value("offset_1p0");
        offset[4] = parameter_value("offset_1p1");
        kick_pos       = parameter_value("kick_pos");
        kick_neg       = parameter_value("kick_neg");
        kick_imbalance = parameter_value("kick_imbalance");

        if (!$value$plusargs("noise_uv=%d", noise_uv))
            $fatal(1, "model: no +noise_uv=N given (0 turns the noise off)");
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        noise_rms = noise_uv * 1e-6;
        cmp = 1'b0;
    end

    // linear between the measured points, held beyond the ends
    function automatic real offset_at(input real v_cm);
        real position;
        int  below;
        position = (v_cm - CM_FIRST) / CM_STEP;
        if (position <= 0.0)
            return offset[0];
        if (position >= POINTS - 1)
            return offset[POINTS - 1];
        below = int'($floor(position));
        return offset[below] + (position - below) * (offset[below + 1] - offset[below]);
    endfunction

    // The kick at the latch's firing is measured on plates of +- dC; its
    // even part is a fixed error and its odd part grows with the imbalance.
    function automatic real kick_at(input real imbalance);
        return (kick_pos + kick_neg) / 2.0
             + (kick_pos - kick_neg) / 2.0 * imbalance / kick_imbalance;
    endfunction

    always @(posedge comp_clk) begin
        real difference;
        real noise;
        noise = 0.0;
        if (noise_rms > 0.0)
            noise = noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
        difference = v_p - v_n + kick_at((c_top_p - c_top_n) / 2.0) + noise;
        cmp <= difference > offset_at((v_p + v_n) / 2.0);
    end

endmodule
