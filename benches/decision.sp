* onager-bridge decision bench: comparator decision time at 1 mV
* ============================================================================
* decision.sp              comparator decision time at 1 mV
* ============================================================================
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies, inputs with the top plate's capacitance
* ----------------------------------------------------------------------------
.param c_plate  = 2p
.param r_source = 1k
.param vd       = 1m
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* each input moves in mid-reset, 200 ns before its decision

vip s_p 0 pwl(0 {0.7-vd/2} 725n {0.7-vd/2} 726n {0.7+vd/2} 1350n {0.7+vd/2} 1351n {0.7-vd/2} 1975n {0.7-vd/2} 1976n {1.1+vd/2} 2600n {1.1+vd/2} 2601n {1.1-vd/2} 3225n {1.1-vd/2} 3226n {1.1+vd/2})
vin s_n 0 pwl(0 {0.7+vd/2} 725n {0.7+vd/2} 726n {0.7-vd/2} 1350n {0.7-vd/2} 1351n {0.7+vd/2} 1975n {0.7+vd/2} 1976n {1.1-vd/2} 2600n {1.1-vd/2} 2601n {1.1+vd/2} 3225n {1.1+vd/2} 3226n {1.1-vd/2})
rp  s_p inp {r_source}
rn  s_n inn {r_source}
cp  inp 0 {c_plate}
cn  inn 0 {c_plate}

* ----------------------------------------------------------------------------
* Comparator clock of the converter, through a kit buffer
* ----------------------------------------------------------------------------
vck s_ck 0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
rck s_ck ck_m 1k
xck ck_m vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator, loaded by the logic's input cells
* ----------------------------------------------------------------------------
xdut inp inn clk qp qn vdd vss comparator_wells
xlp  qp vss vss vdd vdd qp_b sky130_fd_sc_hd__inv_1
xln  qn vss vss vdd vdd qn_b sky130_fd_sc_hd__inv_1

.options method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12
.save v(qp) v(qn) v(clk) v(xdut.rt) v(xdut.rb) v(xdut.xcore.xlatch.clkd)
.tran 0.5n 3.75u

* ----------------------------------------------------------------------------
* Decision times, clock at 50 % to output at 50 %
* ----------------------------------------------------------------------------
.control
run
let half = supply / 2
let failed = 0

meas tran t_clk_p_0p7 when v(clk)=$&half rise=1 from=927.5n to=1250n
meas tran t_out_p_0p7 when v(qp)=$&half rise=1 from=927.5n to=1250n
meas tran v_top_p_0p7 find v(xdut.rt) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=927.5n to=1250n
meas tran v_bottom_p_0p7 find v(xdut.rb) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=927.5n to=1250n
meas tran t_clk_n_0p7 when v(clk)=$&half rise=1 from=1552.5n to=1875n
meas tran t_out_n_0p7 when v(qn)=$&half rise=1 from=1552.5n to=1875n
meas tran v_top_n_0p7 find v(xdut.rt) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran v_bottom_n_0p7 find v(xdut.rb) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran t_clk_n_1p1 when v(clk)=$&half rise=1 from=2802.5n to=3125n
meas tran t_out_n_1p1 when v(qn)=$&half rise=1 from=2802.5n to=3125n
meas tran v_top_n_1p1 find v(xdut.rt) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran v_bottom_n_1p1 find v(xdut.rb) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran t_clk_p_1p1 when v(clk)=$&half rise=1 from=3427.5n to=3750n
meas tran t_out_p_1p1 when v(qp)=$&half rise=1 from=3427.5n to=3750n
meas tran v_top_p_1p1 find v(xdut.rt) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=3427.5n to=3750n
meas tran v_bottom_p_1p1 find v(xdut.rb) when v(xdut.xcore.xlatch.clkd)=$&half rise=1 from=3427.5n to=3750n

if length(t_clk_p_0p7) = 0
  echo "decision: measure t_clk_p_0p7 failed"
  let failed = failed + 1
end
if length(t_out_p_0p7) = 0
  echo "decision: measure t_out_p_0p7 failed"
  let failed = failed + 1
end
if length(v_top_p_0p7) = 0
  echo "decision: measure v_top_p_0p7 failed"
  let failed = failed + 1
end
if length(v_bottom_p_0p7) = 0
  echo "decision: measure v_bottom_p_0p7 failed"
  let failed = failed + 1
end
if length(t_clk_n_0p7) = 0
  echo "decision: measure t_clk_n_0p7 failed"
  let failed = failed + 1
end
if length(t_out_n_0p7) = 0
  echo "decision: measure t_out_n_0p7 failed"
  let failed = failed + 1
end
if length(v_top_n_0p7) = 0
  echo "decision: measure v_top_n_0p7 failed"
  let failed = failed + 1
end
if length(v_bottom_n_0p7) = 0
  echo "decision: measure v_bottom_n_0p7 failed"
  let failed = failed + 1
end
if length(t_clk_n_1p1) = 0
  echo "decision: measure t_clk_n_1p1 failed"
  let failed = failed + 1
end
if length(t_out_n_1p1) = 0
  echo "decision: measure t_out_n_1p1 failed"
  let failed = failed + 1
end
if length(v_top_n_1p1) = 0
  echo "decision: measure v_top_n_1p1 failed"
  let failed = failed + 1
end
if length(v_bottom_n_1p1) = 0
  echo "decision: measure v_bottom_n_1p1 failed"
  let failed = failed + 1
end
if length(t_clk_p_1p1) = 0
  echo "decision: measure t_clk_p_1p1 failed"
  let failed = failed + 1
end
if length(t_out_p_1p1) = 0
  echo "decision: measure t_out_p_1p1 failed"
  let failed = failed + 1
end
if length(v_top_p_1p1) = 0
  echo "decision: measure v_top_p_1p1 failed"
  let failed = failed + 1
end
if length(v_bottom_p_1p1) = 0
  echo "decision: measure v_bottom_p_1p1 failed"
  let failed = failed + 1
end
if failed > 0
  quit 1
end

let tdec_p_0p7_ns = (t_out_p_0p7 - t_clk_p_0p7) * 1e9
let droop_p_0p7_mv = (supply - (v_top_p_0p7 - v_bottom_p_0p7)) * 1e3
let tdec_n_0p7_ns = (t_out_n_0p7 - t_clk_n_0p7) * 1e9
let droop_n_0p7_mv = (supply - (v_top_n_0p7 - v_bottom_n_0p7)) * 1e3
let tdec_n_1p1_ns = (t_out_n_1p1 - t_clk_n_1p1) * 1e9
let droop_n_1p1_mv = (supply - (v_top_n_1p1 - v_bottom_n_1p1)) * 1e3
let tdec_p_1p1_ns = (t_out_p_1p1 - t_clk_p_1p1) * 1e9
let droop_p_1p1_mv = (supply - (v_top_p_1p1 - v_bottom_p_1p1)) * 1e3
let tdec_ns = max(max(tdec_p_0p7_ns, tdec_n_0p7_ns), max(tdec_n_1p1_ns, tdec_p_1p1_ns))
let droop_mv = max(max(droop_p_0p7_mv, droop_n_0p7_mv), max(droop_n_1p1_mv, droop_p_1p1_mv))
echo "tdec_p_0p7_ns = $&tdec_p_0p7_ns"
echo "tdec_n_0p7_ns = $&tdec_n_0p7_ns"
echo "tdec_n_1p1_ns = $&tdec_n_1p1_ns"
echo "tdec_p_1p1_ns = $&tdec_p_1p1_ns"
echo "tdec_ns = $&tdec_ns"
echo "droop_mv = $&droop_mv"
.endc
.end
