* onager-bridge supply bench: one conversion, logic as kit-cell transistors
* ============================================================================
* supply.sp                mean supply current at 100 kS/s
* ============================================================================
.include build/exc_switch.spice
.include build/top_switch.spice
.include build/dac_array.spice
.include build/dac_driver.spice
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include netlist/plate.spice
.include netlist/onager_analog.spice
.include netlist/sar_logic_hd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd  vdd  0 {vdd}
vexc vexc 0 {vdd}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Clock and reset from 1 kOhm with 1 ns edges
* ----------------------------------------------------------------------------
* rising edges at 312.5 ns + k * 625 ns; the release at 1.4 us is caught at
* 1.5625 us, so the first frame runs from 4.0625 us to 14.0625 us
vclk s_clk 0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
rclk s_clk clk 1k
vrst s_rst 0 pwl(0 0 1.4u 0 1.401u {vdd})
rrst s_rst rst_n 1k

* ----------------------------------------------------------------------------
* Bench sensor, 123 fF of imbalance
* ----------------------------------------------------------------------------
carm_p exc top_p 1.123p
carm_n exc top_n 0.877p
cpar_p top_p 0 0.5p
cpar_n top_n 0 0.5p

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------
xa vdd vexc vss exc top_p top_n rst_top exc_hi exc_lo comp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ cmp_p cmp_n onager_analog
xl clk rst_n cmp_p rst_top exc_hi exc_lo comp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ code_n9 code_n8 code_n7 code_n6 code_n5 code_n4 code_n3 code_n2 code_n1 code_n0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ vdd_logic vss sar_logic_hd
xload_n cmp_n vss vss vdd_logic vdd_logic cmp_n_load sky130_fd_sc_hd__buf_1

* the logic's share of VDD, for the datasheet
vlogic vdd vdd_logic 0

.csparam vdd_v = {vdd}
.save i(vdd) i(vexc) i(vlogic) v(done)
* the idle comparator floats to where every device is off; see
* doc/failures/gear-idle-timestep.rst for these tolerances
.options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12 gmin=1e-11
* KLU, the faster solver on a netlist of this size
.options klu
* The first frame reads 0.4 % above the second, because its DOUT changes from
* the reset value, and a 10 ns largest step 0.2 % below 2 ns (tt, 2.40 uA),
* so one frame is simulated, at under half the time of two.
.tran 1n 14.0625u 0 10n

.control
run
* preset, so that a failed measure is caught below
let i_vdd = 1e99
let i_vexc = 1e99
let i_logic = 1e99
let done_1 = 1e99
meas tran i_vdd avg i(vdd) from=4.0625u to=14.0625u
meas tran i_logic avg i(vlogic) from=4.0625u to=14.0625u
meas tran i_vexc avg i(vexc) from=4.0625u to=14.0625u
* DONE of the frame, in its cycle 12
meas tran done_1 find v(done) at=11.875u
if i_vdd >= 1e99 | i_vexc >= 1e99 | i_logic >= 1e99 | done_1 >= 1e99
  echo "supply: a measure failed"
  quit 1
end
if done_1 < 0.9 * vdd_v
  echo "supply: DONE is not high in cycle 12 of the frame"
  quit 1
end
let vdd_ua = -i_vdd * 1e6
let vexc_ua = -i_vexc * 1e6
let logic_ua = i_logic * 1e6
let idd_ua = vdd_ua + vexc_ua
echo "vdd_ua = $&vdd_ua"
echo "logic_ua = $&logic_ua"
echo "vexc_ua = $&vexc_ua"
echo "idd_ua = $&idd_ua"
quit 0
.endc
.end
