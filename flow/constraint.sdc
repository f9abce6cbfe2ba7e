# ============================================================================
# constraint.sdc           SAR logic timing at 1.6 MHz
# ============================================================================
# Times are in ns and loads in pF, as in the sky130_fd_sc_hd Liberty.
set clk_period      625.0
set decision_max    5.0
set decision_min    2.0
set analog_settle   250.0
set decision_window 5.0
set logic_setup     10.0
set reset_tree      10.0
set port_load       0.01

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# comp_clk is forwarded to the comparator, which samples the DAC code on its
# rising edge and launches cmp from it. It is combinational so that its
# latency is traced through clk alone and never through the decide register.
# With both corners in one session its latency mixes them by about 1 ns,
# which the half-cycle margins of its checks absorb.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational \
    -invert [get_ports comp_clk]

# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------
# OpenSTA infers no clock-gating check where the gated clock reaches no
# register, so the gate that drives comp_clk (found behind its output buffer)
# gets data checks instead. decide must change only while clk is high, after
# clk rises at the gate and before it falls, or comp_clk glitches.
proc driver_inputs {net} {
    set output [get_pins -of_objects $net -filter "direction == output"]
    return [get_pins -of_objects [get_cells -of_objects $output] -filter "direction == input"]
}

set gate_inputs [driver_inputs [get_nets comp_clk]]
while {[llength $gate_inputs] == 1} {
    set gate_inputs [driver_inputs [get_nets -of_objects $gate_inputs]]
}

set gate_clock  {}
set gate_enable {}
foreach pin $gate_inputs {
    if {[sta::is_clock $pin]} {
        lappend gate_clock $pin
    } else {
        lappend gate_enable $pin
    }
}
if {[llength $gate_clock] != 1 || [llength $gate_enable] != 1} {
    error "comp_clk is not driven by a two-input gate of clk and one enable"
}

# A data check compares edges of one cycle, so the multicycle moves the setup
# check to the next fall of clk and the hold check to the launching rise.
set_data_check -rise_from $gate_clock -to $gate_enable -hold  0.0
set_data_check -fall_from $gate_clock -to $gate_enable -setup 0.0
set_multicycle_path  1 -setup -through $gate_enable
set_multicycle_path -1 -hold  -through $gate_enable

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set analog_outputs [get_ports {rst_top exc_hi exc_lo code[*] code_n[*]}]
set logic_outputs  [get_ports {dout[*] done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 [get_ports clk]
set_load $port_load [all_outputs]

# The comparator's decision takes 2.0 ns to 3.7 ns after comp_clk rises,
# and its SR latch and buffer add about 1 ns at most.
set_input_delay -clock comp_clk -max $decision_max [get_ports cmp]
set_input_delay -clock comp_clk -min $decision_min [get_ports cmp]

# The DAC and the plates get 250 ns of the half cycle to settle before
# comp_clk rises, and must hold through the decision window that follows.
set_output_delay -clock comp_clk -max $analog_settle $analog_outputs
set_output_delay -clock comp_clk -min [expr {-$decision_window}] $analog_outputs

# dout and done are registered by on-chip logic on the next rising edge,
# after its own wiring, a few gates and its setup time.
set_output_delay -clock clk -max $logic_setup $logic_outputs
set_output_delay -clock clk -min 0.0 $logic_outputs

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# The falling-edge extensions of exc_hi and exc_lo change only in cycles 12,
# 13, 0 and 1, when decide holds comp_clk low, so their hold check against
# comp_clk is false. Their setup check to cycle 2 stays.
set_false_path -hold -fall_from [get_clocks clk] -to [get_ports {exc_hi exc_lo}]

# rst_n is asynchronous and release_sync takes its release, while every other
# register holds its reset value for two more edges. The reset tree is
# therefore bounded rather than timed to a clock edge. The input delay only
# names a clock for rst_n, since set_max_delay replaces its recovery checks.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay $reset_tree -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
