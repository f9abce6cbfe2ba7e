* onager-bridge decision bench: comparator decision time at 1 mV
* ============================================================================
* decision.sp              comparator decision time at 1 mV
* ============================================================================
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies, inputs with the top plate's capacitance
* ----------------------------------------------------------------------------
.param c_plate  = 2p
.param r_source = 1k
.param vd       = 1m
.csparam supply = {vdd}

vdd vdd 0 {vdd}
* the comparator's own supply, for its energy per decision
vddc vddc 0 {vdd}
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
vck s_ck0 0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
* one decision at 50 ns sets the reset state that every later decision
* starts from, as the grounded-plate decision of cycle 15 does in the
* converter
vck0 s_ck s_ck0 pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0)
rck s_ck ck_m 1k
xck ck_m vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator, loaded by the logic's input cells
* ----------------------------------------------------------------------------
xdut inp inn clk qp qn vddc vss comparator_wells
xlp  qp vss vss vdd vdd qp_b sky130_fd_sc_hd__inv_1
xln  qn vss vss vdd vdd qn_b sky130_fd_sc_hd__inv_1

* tolerances for the idle phase: doc/failures/gear-idle-timestep.rst
.options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12 gmin=1e-11
* FIA and latch inner nets, for their extremes
.save i(vddc) v(qp) v(qn) v(clk) v(xdut.rt) v(xdut.rb) v(xdut.xcore.outp) v(xdut.xcore.outn)
+ v(xdut.xcore.xfia_sp) v(xdut.xcore.xfia_sn) v(xdut.xcore.xfia_clkb) v(xdut.xcore.xfia_clk2)
+ v(xdut.xcore.xlatch_clkd) v(xdut.xcore.xlatch_rtr) v(xdut.xcore.xlatch_sr) v(xdut.xcore.xlatch_d1)
+ v(xdut.xcore.xlatch_d2) v(xdut.xcore.xlatch_ln) v(xdut.xcore.xlatch_lp) v(xdut.xcore.xlatch_di1)
+ v(xdut.xcore.xlatch_di2) v(xdut.xcore.xlatch_t) v(xdut.xcore.xlatch_bn) v(xdut.xcore.xlatch_bp)
+ v(xdut.xcore.xlatch_sn) v(xdut.xcore.xlatch_sp) v(xdut.xcore.xfia_g7) v(xdut.xcore.xfia_kick)
+ v(xdut.xcore.xfia_r) v(xdut.xcore.doneb)
* Time step: the control section below puts a PWL corner every 40 ps from
* 0.2 ns before each rising clock edge to 6 ns after it, where the
* decisions are timed; ngspice lands on every corner, so the steps there stay
* near 20 ps. The 0.5 ns steps elsewhere had put the time 36 ps short at
* ss, 1.62 V, 125 C; corners every 20 ps with 0.25 ns elsewhere move it by
* under 2 ps.
vfine fine 0 pwl(0 0 3.75u 0)
rfine fine 0 1meg
.tran 0.5n 3.75u 0 0.5n

* ----------------------------------------------------------------------------
* Decision times, clock at 50 % to output at 50 %, at 0.7 V and 1.1 V with
* either sign; firing time, clock to CLKD at 50 %; reservoir plates and the
* drops of the series switches M7 and M8 at the firing
* ----------------------------------------------------------------------------
.control
* corners of vfine: the setup decision at 50 ns and the comparator clock's
* rising edges at 312.5 ns + k * 625 ns
let fine = 40e-12
let per_edge = 156
let corners = vector(2 * (7 * per_edge + 2)) * 0
let k = 0
foreach edge 49.8e-9 312.3e-9 937.3e-9 1562.3e-9 2187.3e-9 2812.3e-9 3437.3e-9
  let j = 0
  while j < per_edge
    let corners[2 * k + 2] = $edge + j * fine
    let j = j + 1
    let k = k + 1
  end
end
let corners[2 * k + 2] = 3.75e-6
alter @vfine[pwl] = corners
unlet corners fine per_edge j k
run
let half = supply / 2
* a failed measure keeps the preset value, which the check below catches
let sp_drop = v(xdut.rt) - v(xdut.xcore.xfia_sp)
let sn_drop = v(xdut.xcore.xfia_sn) - v(xdut.rb)
set names = ( )
foreach c p_0p7 n_0p7 n_1p1 p_1p1
  set names = ( $names t_clk_$c t_out_$c t_fire_$c v_top_$c v_bottom_$c m7_$c m8_$c )
end
foreach name $names
  let $name = 1e99
end
meas tran t_clk_p_0p7 when v(clk)=$&half rise=1 from=927.5n to=1250n
meas tran t_out_p_0p7 when v(qp)=$&half rise=1 from=927.5n to=1250n
meas tran t_fire_p_0p7 when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=927.5n to=1250n
meas tran v_top_p_0p7 find v(xdut.rt) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=927.5n to=1250n
meas tran v_bottom_p_0p7 find v(xdut.rb) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=927.5n to=1250n
meas tran m7_p_0p7 find sp_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=927.5n to=1250n
meas tran m8_p_0p7 find sn_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=927.5n to=1250n
meas tran t_clk_n_0p7 when v(clk)=$&half rise=1 from=1552.5n to=1875n
meas tran t_out_n_0p7 when v(qn)=$&half rise=1 from=1552.5n to=1875n
meas tran t_fire_n_0p7 when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran v_top_n_0p7 find v(xdut.rt) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran v_bottom_n_0p7 find v(xdut.rb) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran m7_n_0p7 find sp_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran m8_n_0p7 find sn_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=1552.5n to=1875n
meas tran t_clk_n_1p1 when v(clk)=$&half rise=1 from=2802.5n to=3125n
meas tran t_out_n_1p1 when v(qn)=$&half rise=1 from=2802.5n to=3125n
meas tran t_fire_n_1p1 when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran v_top_n_1p1 find v(xdut.rt) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran v_bottom_n_1p1 find v(xdut.rb) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran m7_n_1p1 find sp_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran m8_n_1p1 find sn_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=2802.5n to=3125n
meas tran t_clk_p_1p1 when v(clk)=$&half rise=1 from=3427.5n to=3750n
meas tran t_out_p_1p1 when v(qp)=$&half rise=1 from=3427.5n to=3750n
meas tran t_fire_p_1p1 when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=3427.5n to=3750n
meas tran v_top_p_1p1 find v(xdut.rt) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=3427.5n to=3750n
meas tran v_bottom_p_1p1 find v(xdut.rb) when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=3427.5n to=3750n
meas tran m7_p_1p1 find sp_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=3427.5n to=3750n
meas tran m8_p_1p1 find sn_drop when v(xdut.xcore.xlatch_clkd)=$&half rise=1 from=3427.5n to=3750n
* charge from the comparator's supply over one clock period with a
* decision, at 0.7 V and at 1.1 V
let q_0p7 = 1e99
let q_1p1 = 1e99
meas tran q_0p7 integ i(vddc) from=900n to=1525n
meas tran q_1p1 integ i(vddc) from=2775n to=3400n
let failed = 0
if q_0p7 >= 1e99
  echo "decision: measure q_0p7 failed"
  let failed = failed + 1
end
if q_1p1 >= 1e99
  echo "decision: measure q_1p1 failed"
  let failed = failed + 1
end
foreach name $names
  if $name >= 1e99
    echo "decision: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let tdec_ns = 0
let droop_mv = 0
let m7_drop_mv = 0
let m8_drop_mv = 0
let tdec_p_0p7_ns = (t_out_p_0p7 - t_clk_p_0p7) * 1e9
let tfire_p_0p7_ns = (t_fire_p_0p7 - t_clk_p_0p7) * 1e9
let droop_p_0p7_mv = (supply - (v_top_p_0p7 - v_bottom_p_0p7)) * 1e3
let tdec_ns = max(tdec_ns, tdec_p_0p7_ns)
let droop_mv = max(droop_mv, droop_p_0p7_mv)
let m7_drop_mv = max(m7_drop_mv, m7_p_0p7 * 1e3)
let m8_drop_mv = max(m8_drop_mv, m8_p_0p7 * 1e3)
echo "tdec_p_0p7_ns = $&tdec_p_0p7_ns"
echo "tfire_p_0p7_ns = $&tfire_p_0p7_ns"
let tdec_n_0p7_ns = (t_out_n_0p7 - t_clk_n_0p7) * 1e9
let tfire_n_0p7_ns = (t_fire_n_0p7 - t_clk_n_0p7) * 1e9
let droop_n_0p7_mv = (supply - (v_top_n_0p7 - v_bottom_n_0p7)) * 1e3
let tdec_ns = max(tdec_ns, tdec_n_0p7_ns)
let droop_mv = max(droop_mv, droop_n_0p7_mv)
let m7_drop_mv = max(m7_drop_mv, m7_n_0p7 * 1e3)
let m8_drop_mv = max(m8_drop_mv, m8_n_0p7 * 1e3)
echo "tdec_n_0p7_ns = $&tdec_n_0p7_ns"
echo "tfire_n_0p7_ns = $&tfire_n_0p7_ns"
let tdec_n_1p1_ns = (t_out_n_1p1 - t_clk_n_1p1) * 1e9
let tfire_n_1p1_ns = (t_fire_n_1p1 - t_clk_n_1p1) * 1e9
let droop_n_1p1_mv = (supply - (v_top_n_1p1 - v_bottom_n_1p1)) * 1e3
let tdec_ns = max(tdec_ns, tdec_n_1p1_ns)
let droop_mv = max(droop_mv, droop_n_1p1_mv)
let m7_drop_mv = max(m7_drop_mv, m7_n_1p1 * 1e3)
let m8_drop_mv = max(m8_drop_mv, m8_n_1p1 * 1e3)
echo "tdec_n_1p1_ns = $&tdec_n_1p1_ns"
echo "tfire_n_1p1_ns = $&tfire_n_1p1_ns"
let tdec_p_1p1_ns = (t_out_p_1p1 - t_clk_p_1p1) * 1e9
let tfire_p_1p1_ns = (t_fire_p_1p1 - t_clk_p_1p1) * 1e9
let droop_p_1p1_mv = (supply - (v_top_p_1p1 - v_bottom_p_1p1)) * 1e3
let tdec_ns = max(tdec_ns, tdec_p_1p1_ns)
let droop_mv = max(droop_mv, droop_p_1p1_mv)
let m7_drop_mv = max(m7_drop_mv, m7_p_1p1 * 1e3)
let m8_drop_mv = max(m8_drop_mv, m8_p_1p1 * 1e3)
echo "tdec_p_1p1_ns = $&tdec_p_1p1_ns"
echo "tfire_p_1p1_ns = $&tfire_p_1p1_ns"
let tfire_0p7_ns = max(tfire_p_0p7_ns, tfire_n_0p7_ns)
let tfire_1p1_ns = max(tfire_p_1p1_ns, tfire_n_1p1_ns)
echo "tfire_0p7_ns = $&tfire_0p7_ns"
echo "tfire_1p1_ns = $&tfire_1p1_ns"
echo "tdec_ns = $&tdec_ns"
echo "droop_mv = $&droop_mv"
echo "m7_drop_mv = $&m7_drop_mv"
echo "m8_drop_mv = $&m8_drop_mv"
* energy of one decision with its reset; a frame has eleven (cycles 2 to 11
* and 15), so the comparator's share of the supply at 100 kS/s follows
let energy_0p7_pj = abs(q_0p7) * supply * 1e12
let energy_1p1_pj = abs(q_1p1) * supply * 1e12
let comparator_ua = max(abs(q_0p7), abs(q_1p1)) * 11 * 100e3 * 1e6
echo "energy_0p7_pj = $&energy_0p7_pj"
echo "energy_1p1_pj = $&energy_1p1_pj"
echo "comparator_ua = $&comparator_ua"

* extremes of the inner nets over the whole run, in volts; a node below VSS
* or above VDD forward-biases a junction unless its well or body follows it
let fia_outp_min_v = vecmin(v(xdut.xcore.outp))
let fia_outp_max_v = vecmax(v(xdut.xcore.outp))
echo "fia_outp_min_v = $&fia_outp_min_v"
echo "fia_outp_max_v = $&fia_outp_max_v"
let fia_outn_min_v = vecmin(v(xdut.xcore.outn))
let fia_outn_max_v = vecmax(v(xdut.xcore.outn))
echo "fia_outn_min_v = $&fia_outn_min_v"
echo "fia_outn_max_v = $&fia_outn_max_v"
let fia_sp_min_v = vecmin(v(xdut.xcore.xfia_sp))
let fia_sp_max_v = vecmax(v(xdut.xcore.xfia_sp))
echo "fia_sp_min_v = $&fia_sp_min_v"
echo "fia_sp_max_v = $&fia_sp_max_v"
let fia_sn_min_v = vecmin(v(xdut.xcore.xfia_sn))
let fia_sn_max_v = vecmax(v(xdut.xcore.xfia_sn))
echo "fia_sn_min_v = $&fia_sn_min_v"
echo "fia_sn_max_v = $&fia_sn_max_v"
let fia_rt_min_v = vecmin(v(xdut.rt))
let fia_rt_max_v = vecmax(v(xdut.rt))
echo "fia_rt_min_v = $&fia_rt_min_v"
echo "fia_rt_max_v = $&fia_rt_max_v"
let fia_rb_min_v = vecmin(v(xdut.rb))
let fia_rb_max_v = vecmax(v(xdut.rb))
echo "fia_rb_min_v = $&fia_rb_min_v"
echo "fia_rb_max_v = $&fia_rb_max_v"
let fia_clkb_min_v = vecmin(v(xdut.xcore.xfia_clkb))
let fia_clkb_max_v = vecmax(v(xdut.xcore.xfia_clkb))
echo "fia_clkb_min_v = $&fia_clkb_min_v"
echo "fia_clkb_max_v = $&fia_clkb_max_v"
let fia_clk2_min_v = vecmin(v(xdut.xcore.xfia_clk2))
let fia_clk2_max_v = vecmax(v(xdut.xcore.xfia_clk2))
echo "fia_clk2_min_v = $&fia_clk2_min_v"
echo "fia_clk2_max_v = $&fia_clk2_max_v"
let fia_g7_min_v = vecmin(v(xdut.xcore.xfia_g7))
let fia_g7_max_v = vecmax(v(xdut.xcore.xfia_g7))
echo "fia_g7_min_v = $&fia_g7_min_v"
echo "fia_g7_max_v = $&fia_g7_max_v"
let fia_kick_min_v = vecmin(v(xdut.xcore.xfia_kick))
let fia_kick_max_v = vecmax(v(xdut.xcore.xfia_kick))
echo "fia_kick_min_v = $&fia_kick_min_v"
echo "fia_kick_max_v = $&fia_kick_max_v"
let fia_r_min_v = vecmin(v(xdut.xcore.xfia_r))
let fia_r_max_v = vecmax(v(xdut.xcore.xfia_r))
echo "fia_r_min_v = $&fia_r_min_v"
echo "fia_r_max_v = $&fia_r_max_v"
let doneb_min_v = vecmin(v(xdut.xcore.doneb))
let doneb_max_v = vecmax(v(xdut.xcore.doneb))
echo "doneb_min_v = $&doneb_min_v"
echo "doneb_max_v = $&doneb_max_v"
let latch_clkd_min_v = vecmin(v(xdut.xcore.xlatch_clkd))
let latch_clkd_max_v = vecmax(v(xdut.xcore.xlatch_clkd))
echo "latch_clkd_min_v = $&latch_clkd_min_v"
echo "latch_clkd_max_v = $&latch_clkd_max_v"
let latch_rtr_min_v = vecmin(v(xdut.xcore.xlatch_rtr))
let latch_rtr_max_v = vecmax(v(xdut.xcore.xlatch_rtr))
echo "latch_rtr_min_v = $&latch_rtr_min_v"
echo "latch_rtr_max_v = $&latch_rtr_max_v"
let latch_sr_min_v = vecmin(v(xdut.xcore.xlatch_sr))
let latch_sr_max_v = vecmax(v(xdut.xcore.xlatch_sr))
echo "latch_sr_min_v = $&latch_sr_min_v"
echo "latch_sr_max_v = $&latch_sr_max_v"
let latch_d1_min_v = vecmin(v(xdut.xcore.xlatch_d1))
let latch_d1_max_v = vecmax(v(xdut.xcore.xlatch_d1))
echo "latch_d1_min_v = $&latch_d1_min_v"
echo "latch_d1_max_v = $&latch_d1_max_v"
let latch_d2_min_v = vecmin(v(xdut.xcore.xlatch_d2))
let latch_d2_max_v = vecmax(v(xdut.xcore.xlatch_d2))
echo "latch_d2_min_v = $&latch_d2_min_v"
echo "latch_d2_max_v = $&latch_d2_max_v"
let latch_ln_min_v = vecmin(v(xdut.xcore.xlatch_ln))
let latch_ln_max_v = vecmax(v(xdut.xcore.xlatch_ln))
echo "latch_ln_min_v = $&latch_ln_min_v"
echo "latch_ln_max_v = $&latch_ln_max_v"
let latch_lp_min_v = vecmin(v(xdut.xcore.xlatch_lp))
let latch_lp_max_v = vecmax(v(xdut.xcore.xlatch_lp))
echo "latch_lp_min_v = $&latch_lp_min_v"
echo "latch_lp_max_v = $&latch_lp_max_v"
let latch_di1_min_v = vecmin(v(xdut.xcore.xlatch_di1))
let latch_di1_max_v = vecmax(v(xdut.xcore.xlatch_di1))
echo "latch_di1_min_v = $&latch_di1_min_v"
echo "latch_di1_max_v = $&latch_di1_max_v"
let latch_di2_min_v = vecmin(v(xdut.xcore.xlatch_di2))
let latch_di2_max_v = vecmax(v(xdut.xcore.xlatch_di2))
echo "latch_di2_min_v = $&latch_di2_min_v"
echo "latch_di2_max_v = $&latch_di2_max_v"
let latch_t_min_v = vecmin(v(xdut.xcore.xlatch_t))
let latch_t_max_v = vecmax(v(xdut.xcore.xlatch_t))
echo "latch_t_min_v = $&latch_t_min_v"
echo "latch_t_max_v = $&latch_t_max_v"
let latch_bn_min_v = vecmin(v(xdut.xcore.xlatch_bn))
let latch_bn_max_v = vecmax(v(xdut.xcore.xlatch_bn))
echo "latch_bn_min_v = $&latch_bn_min_v"
echo "latch_bn_max_v = $&latch_bn_max_v"
let latch_bp_min_v = vecmin(v(xdut.xcore.xlatch_bp))
let latch_bp_max_v = vecmax(v(xdut.xcore.xlatch_bp))
echo "latch_bp_min_v = $&latch_bp_min_v"
echo "latch_bp_max_v = $&latch_bp_max_v"
let latch_sn_min_v = vecmin(v(xdut.xcore.xlatch_sn))
let latch_sn_max_v = vecmax(v(xdut.xcore.xlatch_sn))
echo "latch_sn_min_v = $&latch_sn_min_v"
echo "latch_sn_max_v = $&latch_sn_max_v"
let latch_sp_min_v = vecmin(v(xdut.xcore.xlatch_sp))
let latch_sp_max_v = vecmax(v(xdut.xcore.xlatch_sp))
echo "latch_sp_min_v = $&latch_sp_min_v"
echo "latch_sp_max_v = $&latch_sp_max_v"
* largest gate-to-channel voltage of the reservoir switches M5 to M8 over the
* run; RT floats above VDD at high common mode, so M7 and M5 see the most
let gate_m5 = vecmax(abs(v(clk) - v(xdut.rt)))
let gate_m5 = max(gate_m5, vecmax(abs(v(clk) - supply)))
let gate_m6 = vecmax(abs(v(xdut.xcore.xfia_clkb) - v(xdut.rb)))
let gate_m6 = max(gate_m6, vecmax(abs(v(xdut.xcore.xfia_clkb))))
let gate_m7 = vecmax(abs(v(xdut.xcore.xfia_g7) - v(xdut.rt)))
let gate_m7 = max(gate_m7, vecmax(abs(v(xdut.xcore.xfia_g7) - v(xdut.xcore.xfia_sp))))
let gate_m8 = vecmax(abs(v(xdut.xcore.xfia_clk2) - v(xdut.xcore.xfia_sn)))
let gate_m8 = max(gate_m8, vecmax(abs(v(xdut.xcore.xfia_clk2) - v(xdut.rb))))
let switch_gate_max_v = max(max(gate_m5, gate_m6), max(gate_m7, gate_m8))
echo "m5_gate_max_v = $&gate_m5"
echo "m6_gate_max_v = $&gate_m6"
echo "m7_gate_max_v = $&gate_m7"
echo "m8_gate_max_v = $&gate_m8"
echo "switch_gate_max_v = $&switch_gate_max_v"
.endc
.end
