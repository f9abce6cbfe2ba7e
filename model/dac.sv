// ============================================================================
// dac.sv                   split DAC of one plate, per-bit weights
// ============================================================================
`timescale 1ns/1ps

// The weights are the charges that each bit's bottom plates move into a plate
// held at its balance level, per volt, measured through the real bridge, so
// the bridge attenuation and the bridge node's parasitic are in the LSB
// weights.
module onager_dac #(
    parameter string SIDE = "p"
) (
    input  logic [9:0] drive,
    input  real        vexc,
    output real        charge
);
    import onager_parameters::*;

    real weight [10];

    initial
        for (int bit_index = 0; bit_index < 10; bit_index++)
            weight[bit_index] = parameter_value($sformatf("w_%s%0d", SIDE, bit_index));

    // each driver inverts its bit onto the bottom plates
    always @(drive or vexc) begin
        real sum;
        sum = 0.0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (!drive[bit_index])
                sum += weight[bit_index] * vexc;
        charge = sum;
    end

endmodule
