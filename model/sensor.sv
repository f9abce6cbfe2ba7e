// ============================================================================
// sensor.sv                bench sensor arms C_A +- dC with parasitics
// ============================================================================
`timescale 1ns/1ps

module onager_sensor (
    input  real dc,
    output real c_arm_p,
    output real c_arm_n,
    output real c_parasitic_p,
    output real c_parasitic_n
);
    import onager_parameters::*;

    // The sensor may differ from the one that the plate was measured with,
    // to show the effect of its parasitics.
    real c_arm;

    initial begin
        c_arm         = parameter_value("sensor_c_arm");
        c_parasitic_p = parameter_value("sensor_c_parasitic_p");
        c_parasitic_n = parameter_value("sensor_c_parasitic_n");
    end

    always @* begin
        c_arm_p = c_arm + dc;
        c_arm_n = c_arm - dc;
    end

endmodule
