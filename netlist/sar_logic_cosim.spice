* ============================================================================
* sar_logic_cosim.spice    SAR logic in d_cosim with kit-cell buffers
* ============================================================================
* The deck that uses this subcircuit includes the sky130_fd_sc_hd cells and
* defines the supply parameter vdd. Bridges are referred to ground, so VSS
* must be the ground node.

.subckt sar_logic_cosim CLK RST_N CMP RST_TOP EXC_HI EXC_LO COMP_CLK
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CODE_N9 CODE_N8 CODE_N7 CODE_N6 CODE_N5 CODE_N4 CODE_N3 CODE_N2 CODE_N1 CODE_N0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE
+ VDD VSS

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* comparator output sees a kit input, as it will in the synthesised logic
xin_cmp  CMP VSS VSS VDD VDD cmp_buf  sky130_fd_sc_hd__buf_1

ain  [CLK RST_N cmp_buf]  [d_clk d_rst_n d_cmp]  in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* Verilator emits the 11-bit vector before the 24-bit one, and the Makefile
* stops if that order changes.
acore  [d_clk d_rst_n d_cmp]
+ [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done
+  d_rst_top d_exc_hi d_exc_lo d_comp_clk
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_code_n9 d_code_n8 d_code_n7 d_code_n6 d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0]
+ sar_cosim
.model sar_cosim d_cosim simulation="build/sar_cosim.so"

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
aout  [d_rst_top d_exc_hi d_exc_lo d_comp_clk
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_code_n9 d_code_n8 d_code_n7 d_code_n6 d_code_n5 d_code_n4 d_code_n3 d_code_n2 d_code_n1 d_code_n0]
+ [a_rst_top a_exc_hi a_exc_lo a_comp_clk
+ a_code9 a_code8 a_code7 a_code6 a_code5 a_code4 a_code3 a_code2 a_code1 a_code0
+ a_code_n9 a_code_n8 a_code_n7 a_code_n6 a_code_n5 a_code_n4 a_code_n3 a_code_n2 a_code_n1 a_code_n0]
+ out_bridge
adout  [d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE]  out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output buffers
xo_rst_top   a_rst_top   VSS VSS VDD VDD RST_TOP   sky130_fd_sc_hd__buf_2
xo_exc_hi    a_exc_hi    VSS VSS VDD VDD EXC_HI    sky130_fd_sc_hd__buf_2
xo_exc_lo    a_exc_lo    VSS VSS VDD VDD EXC_LO    sky130_fd_sc_hd__buf_2
xo_comp_clk  a_comp_clk  VSS VSS VDD VDD COMP_CLK  sky130_fd_sc_hd__buf_2
xo_code9     a_code9     VSS VSS VDD VDD CODE9     sky130_fd_sc_hd__buf_2
xo_code8     a_code8     VSS VSS VDD VDD CODE8     sky130_fd_sc_hd__buf_2
xo_code7     a_code7     VSS VSS VDD VDD CODE7     sky130_fd_sc_hd__buf_2
xo_code6     a_code6     VSS VSS VDD VDD CODE6     sky130_fd_sc_hd__buf_2
xo_code5     a_code5     VSS VSS VDD VDD CODE5     sky130_fd_sc_hd__buf_2
xo_code4     a_code4     VSS VSS VDD VDD CODE4     sky130_fd_sc_hd__buf_2
xo_code3     a_code3     VSS VSS VDD VDD CODE3     sky130_fd_sc_hd__buf_2
xo_code2     a_code2     VSS VSS VDD VDD CODE2     sky130_fd_sc_hd__buf_2
xo_code1     a_code1     VSS VSS VDD VDD CODE1     sky130_fd_sc_hd__buf_2
xo_code0     a_code0     VSS VSS VDD VDD CODE0     sky130_fd_sc_hd__buf_2
xo_code_n9   a_code_n9   VSS VSS VDD VDD CODE_N9   sky130_fd_sc_hd__buf_2
xo_code_n8   a_code_n8   VSS VSS VDD VDD CODE_N8   sky130_fd_sc_hd__buf_2
xo_code_n7   a_code_n7   VSS VSS VDD VDD CODE_N7   sky130_fd_sc_hd__buf_2
xo_code_n6   a_code_n6   VSS VSS VDD VDD CODE_N6   sky130_fd_sc_hd__buf_2
xo_code_n5   a_code_n5   VSS VSS VDD VDD CODE_N5   sky130_fd_sc_hd__buf_2
xo_code_n4   a_code_n4   VSS VSS VDD VDD CODE_N4   sky130_fd_sc_hd__buf_2
xo_code_n3   a_code_n3   VSS VSS VDD VDD CODE_N3   sky130_fd_sc_hd__buf_2
xo_code_n2   a_code_n2   VSS VSS VDD VDD CODE_N2   sky130_fd_sc_hd__buf_2
xo_code_n1   a_code_n1   VSS VSS VDD VDD CODE_N1   sky130_fd_sc_hd__buf_2
xo_code_n0   a_code_n0   VSS VSS VDD VDD CODE_N0   sky130_fd_sc_hd__buf_2

.ends sar_logic_cosim
