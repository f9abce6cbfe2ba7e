// ============================================================================
// plate.sv                 charge balance of one floating top plate
// ============================================================================
`timescale 1ns/1ps

// The plate's gates and junctions make its charge slightly nonlinear, so the
// balanced plate sits at the measured V_CM (scaled with the electrode), which
// a change of the sensor's parasitic moves through the large-signal plate
// C_L = C_A VEXC / V_CM, and the imbalance and the DAC move it through the
// small-signal capacitance C_T measured at that level:
//   V_0 = C_A EXC / (C_L + dC_PAR)
//   V   = V_0 + (dC (EXC - V_0) + Q_DAC - Q_RESET) / C_T
module onager_plate #(
    parameter string SIDE = "p"
) (
    input  logic rst_top,
    input  real  exc,
    input  real  c_arm,
    input  real  c_parasitic,
    input  real  dac_charge,
    output real  v_top,
    output real  c_top
);
    import onager_parameters::*;

    real c_arm_balanced;
    real c_parasitic_balanced;
    real c_large;
    real c_rest;
    real reset_charge;

    // DAC, comparator, switch and wiring: the measured plate less the sensor
    initial begin
        c_arm_balanced       = parameter_value("c_arm");
        c_parasitic_balanced = parameter_value("c_parasitic");
        c_large              = c_arm_balanced * parameter_value("vexc")
                             / parameter_value($sformatf("v_cm_%s", SIDE));
        c_rest               = parameter_value($sformatf("ctop_%s", SIDE))
                             - c_arm_balanced - c_parasitic_balanced;
    end

    // charge held when the reset switch opens
    always @(rst_top or dac_charge)
        if (rst_top)
            reset_charge = dac_charge;

    always @(rst_top or exc or c_arm or c_parasitic or dac_charge or reset_charge) begin
        real level;
        c_top = c_rest + c_arm + c_parasitic;
        if (rst_top)
            v_top = 0.0;
        else begin
            level = c_arm_balanced * exc / (c_large + c_parasitic - c_parasitic_balanced);
            v_top = level + ((c_arm - c_arm_balanced) * (exc - level)
                             + dac_charge - reset_charge) / c_top;
        end
    end

endmodule
