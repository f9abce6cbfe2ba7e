* onager-bridge dac bench: plate capacitance, DAC weights and V_CM
* ============================================================================
* dac.sp                   plate capacitance, DAC weights and V_CM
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
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies and bench sensor, bridge balanced
* ----------------------------------------------------------------------------
.param vexc_v = {vdd}
.param c_arm  = 1p
.param c_par  = 0.5p
* held pair sits near the floating pair's V_CM; the weights barely move with it
.param vhold  = {0.48*vdd}
.param dvstep = 10m

vdd  vdd  0 {vdd}
vexc vexc 0 {vexc_v}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Control through kit buffers, 2 ns edges from a 1 kOhm source
* ----------------------------------------------------------------------------
.subckt ctl_buf IN OUT VDD VSS
rsrc IN mid 1k
xbuf mid VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends ctl_buf

vhi  s_hi 0 {vdd}
vlo  s_lo 0 0
xhi  s_hi c_hi vdd vss ctl_buf
xlo  s_lo c_lo vdd vss ctl_buf

* reset released at 1 us; floating pair excited at 1.6 us
vrst  s_rst  0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
velo  s_elo  0 pwl(0 {vdd} 1.3u {vdd} 1.302u 0)
vehi  s_ehi  0 pwl(0 0 1.6u 0 1.602u {vdd})
xrst  s_rst  c_rst  vdd vss ctl_buf
xelo  s_elo  c_elo  vdd vss ctl_buf
xehi  s_ehi  c_ehi  vdd vss ctl_buf

* held pair's comparator integrates from 4.6 us, after the weights
* a decision on the grounded plates at 0.3 us sets the comparator's reset
* state, as cycle 15 of the frame does
vck   s_ck   0 pwl(0 0 0.3u 0 0.302u {vdd} 0.5u {vdd} 0.502u 0 4.6u 0 4.602u {vdd})
xck   s_ck   c_ck   vdd vss ctl_buf
* The floating pair's comparator also decides once on the excited plates,
* so that it sits in the reset state of a conversion, which depends on the
* level that its inputs had at the last decision: without it V_CM read
* 4 mV high at ff_hot.
vckf  s_ckf  0 pwl(0 0 0.3u 0 0.302u {vdd} 0.5u {vdd} 0.502u 0 2.0u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
xckf  s_ckf  c_ckf  vdd vss ctl_buf

* held pair steps one bit every 200 ns, MSB first: bit 9 falls from
* CODE = 512, then each lower bit rises and stays, so that every edge is a
* bit's step and none is spent returning to 512 (a third of the deck's
* time points went to those returns)
vc9  s_c9  0 pwl(0 {vdd} 2.6u {vdd} 2.602u 0)
vcn9  s_cn9  0 pwl(0 0 2.6u 0 2.602u {vdd})
xc9  s_c9  c9  vdd vss ctl_buf
xcn9  s_cn9  cn9  vdd vss ctl_buf
vc8  s_c8  0 pwl(0 0 2.8u 0 2.802u {vdd})
vcn8  s_cn8  0 pwl(0 {vdd} 2.8u {vdd} 2.802u 0)
xc8  s_c8  c8  vdd vss ctl_buf
xcn8  s_cn8  cn8  vdd vss ctl_buf
vc7  s_c7  0 pwl(0 0 3u 0 3.002u {vdd})
vcn7  s_cn7  0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
xc7  s_c7  c7  vdd vss ctl_buf
xcn7  s_cn7  cn7  vdd vss ctl_buf
vc6  s_c6  0 pwl(0 0 3.2u 0 3.202u {vdd})
vcn6  s_cn6  0 pwl(0 {vdd} 3.2u {vdd} 3.202u 0)
xc6  s_c6  c6  vdd vss ctl_buf
xcn6  s_cn6  cn6  vdd vss ctl_buf
vc5  s_c5  0 pwl(0 0 3.4u 0 3.402u {vdd})
vcn5  s_cn5  0 pwl(0 {vdd} 3.4u {vdd} 3.402u 0)
xc5  s_c5  c5  vdd vss ctl_buf
xcn5  s_cn5  cn5  vdd vss ctl_buf
vc4  s_c4  0 pwl(0 0 3.6u 0 3.602u {vdd})
vcn4  s_cn4  0 pwl(0 {vdd} 3.6u {vdd} 3.602u 0)
xc4  s_c4  c4  vdd vss ctl_buf
xcn4  s_cn4  cn4  vdd vss ctl_buf
vc3  s_c3  0 pwl(0 0 3.8u 0 3.802u {vdd})
vcn3  s_cn3  0 pwl(0 {vdd} 3.8u {vdd} 3.802u 0)
xc3  s_c3  c3  vdd vss ctl_buf
xcn3  s_cn3  cn3  vdd vss ctl_buf
vc2  s_c2  0 pwl(0 0 4u 0 4.002u {vdd})
vcn2  s_cn2  0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
xc2  s_c2  c2  vdd vss ctl_buf
xcn2  s_cn2  cn2  vdd vss ctl_buf
vc1  s_c1  0 pwl(0 0 4.2u 0 4.202u {vdd})
vcn1  s_cn1  0 pwl(0 {vdd} 4.2u {vdd} 4.202u 0)
xc1  s_c1  c1  vdd vss ctl_buf
xcn1  s_cn1  cn1  vdd vss ctl_buf
vc0  s_c0  0 pwl(0 0 4.4u 0 4.402u {vdd})
vcn0  s_cn0  0 pwl(0 {vdd} 4.4u {vdd} 4.402u 0)
xc0  s_c0  c0  vdd vss ctl_buf
xcn0  s_cn0  cn0  vdd vss ctl_buf

* ----------------------------------------------------------------------------
* Floating pair: reset, release and excitation, as in a conversion
* ----------------------------------------------------------------------------
xf vdd vexc vss exc_f top_pf top_nf c_rst c_ehi c_elo c_ckf
+ c_hi c_lo c_lo c_lo c_lo c_lo c_lo c_lo c_lo c_lo
+ c_lo c_hi c_hi c_hi c_hi c_hi c_hi c_hi c_hi c_hi
+ cmp_pf cmp_nf onager_analog
carm_pf exc_f top_pf {c_arm}
carm_nf exc_f top_nf {c_arm}
cpar_pf top_pf 0 {c_par}
cpar_nf top_nf 0 {c_par}

* ----------------------------------------------------------------------------
* Held pair: plates held by the meters, electrode held at VEXC
* ----------------------------------------------------------------------------
* the slew-limited pull-down would settle the electrode too slowly, so the
* fast high-side gate holds it
xh vdd vexc vss exc_h top_ph top_nh c_rst c_hi c_lo c_ck
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ cmp_ph cmp_nh onager_analog
carm_ph exc_h top_ph {c_arm}
carm_nh exc_h top_nh {c_arm}
cpar_ph top_ph 0 {c_par}
cpar_nh top_nh 0 {c_par}
* plates follow the reset switch to VSS, then ramp to vhold and step by dvstep
* at 2 us in reset and back at 4.8 us during integration; 100 Ohm in series
* keeps the step solvable at ff_hot and settles in 1 ns
rmp meter_p top_ph 100
rmn meter_n top_nh 100
vmp meter_p 0 pwl(0 0 1.1u 0 1.4u {vhold} 2u {vhold} 2.01u {vhold+dvstep} 4.8u {vhold+dvstep} 4.81u {vhold})
vmn meter_n 0 pwl(0 0 1.1u 0 1.4u {vhold} 2u {vhold} 2.01u {vhold+dvstep} 4.8u {vhold+dvstep} 4.81u {vhold})

* reservoir plates held at the rails, as at the start of a decision, where the
* input pair's gates load the plates most; in reset the FIA's own switches
* hold them there already
vrt xh.xcmp.rt 0 {vdd}
vrb xh.xcmp.rb 0 0

.csparam dvstep = {dvstep}
.csparam vexc_v = {vexc_v}

* tolerances for the extracted comparator: doc/failures/gear-idle-timestep.rst
.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17 gmin=1e-11
* KLU, the faster solver on a netlist of this size
.options klu
.tran 1n 5.3u

.control
run
* a failed measure keeps the preset value, which the checks below catch
set measures = ( v_cm_p v_cm_n q_cp q_cn q_ip q_in l_cp l_cn l_ip l_in )
set measures = ( $measures q_p9 va_p9 vb_p9 q_n9 va_n9 vb_n9 r_p9 r_n9 )
set measures = ( $measures q_p8 va_p8 vb_p8 q_n8 va_n8 vb_n8 r_p8 r_n8 )
set measures = ( $measures q_p7 va_p7 vb_p7 q_n7 va_n7 vb_n7 r_p7 r_n7 )
set measures = ( $measures q_p6 va_p6 vb_p6 q_n6 va_n6 vb_n6 r_p6 r_n6 )
set measures = ( $measures q_p5 va_p5 vb_p5 q_n5 va_n5 vb_n5 r_p5 r_n5 )
set measures = ( $measures q_p4 va_p4 vb_p4 q_n4 va_n4 vb_n4 r_p4 r_n4 )
set measures = ( $measures q_p3 va_p3 vb_p3 q_n3 va_n3 vb_n3 r_p3 r_n3 )
set measures = ( $measures q_p2 va_p2 vb_p2 q_n2 va_n2 vb_n2 r_p2 r_n2 )
set measures = ( $measures q_p1 va_p1 vb_p1 q_n1 va_n1 vb_n1 r_p1 r_n1 )
set measures = ( $measures q_p0 va_p0 vb_p0 q_n0 va_n0 vb_n0 r_p0 r_n0 )
foreach name $measures
  let $name = 1e99
end
meas tran v_cm_p find v(top_pf) at=2.5u
meas tran v_cm_n find v(top_nf) at=2.5u
* The held plates leak a few nA at ff_hot, mostly through the reset
* switches and the drifting bridge node, so each window's charge loses the
* leakage measured over its own settled tail (l_ and r_ measures).
meas tran q_cp integ i(vmp) from=1.95u to=2.5u
meas tran q_cn integ i(vmn) from=1.95u to=2.5u
meas tran l_cp integ i(vmp) from=2.3u to=2.5u
meas tran l_cn integ i(vmn) from=2.3u to=2.5u
meas tran q_ip integ i(vmp) from=4.75u to=5.3u
meas tran q_in integ i(vmn) from=4.75u to=5.3u
meas tran l_ip integ i(vmp) from=5.1u to=5.3u
meas tran l_in integ i(vmn) from=5.1u to=5.3u
meas tran q_p9 integ i(vmp) from=2.58u to=2.78u
meas tran r_p9 integ i(vmp) from=2.7u to=2.78u
meas tran va_p9 find v(xh.xplate_p.b9) at=2.58u
meas tran vb_p9 find v(xh.xplate_p.b9) at=2.78u
meas tran q_n9 integ i(vmn) from=2.58u to=2.78u
meas tran r_n9 integ i(vmn) from=2.7u to=2.78u
meas tran va_n9 find v(xh.xplate_n.b9) at=2.58u
meas tran vb_n9 find v(xh.xplate_n.b9) at=2.78u
meas tran q_p8 integ i(vmp) from=2.78u to=2.98u
meas tran r_p8 integ i(vmp) from=2.9u to=2.98u
meas tran va_p8 find v(xh.xplate_p.b8) at=2.78u
meas tran vb_p8 find v(xh.xplate_p.b8) at=2.98u
meas tran q_n8 integ i(vmn) from=2.78u to=2.98u
meas tran r_n8 integ i(vmn) from=2.9u to=2.98u
meas tran va_n8 find v(xh.xplate_n.b8) at=2.78u
meas tran vb_n8 find v(xh.xplate_n.b8) at=2.98u
meas tran q_p7 integ i(vmp) from=2.98u to=3.18u
meas tran r_p7 integ i(vmp) from=3.1u to=3.18u
meas tran va_p7 find v(xh.xplate_p.b7) at=2.98u
meas tran vb_p7 find v(xh.xplate_p.b7) at=3.18u
meas tran q_n7 integ i(vmn) from=2.98u to=3.18u
meas tran r_n7 integ i(vmn) from=3.1u to=3.18u
meas tran va_n7 find v(xh.xplate_n.b7) at=2.98u
meas tran vb_n7 find v(xh.xplate_n.b7) at=3.18u
meas tran q_p6 integ i(vmp) from=3.18u to=3.38u
meas tran r_p6 integ i(vmp) from=3.3u to=3.38u
meas tran va_p6 find v(xh.xplate_p.b6) at=3.18u
meas tran vb_p6 find v(xh.xplate_p.b6) at=3.38u
meas tran q_n6 integ i(vmn) from=3.18u to=3.38u
meas tran r_n6 integ i(vmn) from=3.3u to=3.38u
meas tran va_n6 find v(xh.xplate_n.b6) at=3.18u
meas tran vb_n6 find v(xh.xplate_n.b6) at=3.38u
meas tran q_p5 integ i(vmp) from=3.38u to=3.58u
meas tran r_p5 integ i(vmp) from=3.5u to=3.58u
meas tran va_p5 find v(xh.xplate_p.b5) at=3.38u
meas tran vb_p5 find v(xh.xplate_p.b5) at=3.58u
meas tran q_n5 integ i(vmn) from=3.38u to=3.58u
meas tran r_n5 integ i(vmn) from=3.5u to=3.58u
meas tran va_n5 find v(xh.xplate_n.b5) at=3.38u
meas tran vb_n5 find v(xh.xplate_n.b5) at=3.58u
meas tran q_p4 integ i(vmp) from=3.58u to=3.78u
meas tran r_p4 integ i(vmp) from=3.7u to=3.78u
meas tran va_p4 find v(xh.xplate_p.b4) at=3.58u
meas tran vb_p4 find v(xh.xplate_p.b4) at=3.78u
meas tran q_n4 integ i(vmn) from=3.58u to=3.78u
meas tran r_n4 integ i(vmn) from=3.7u to=3.78u
meas tran va_n4 find v(xh.xplate_n.b4) at=3.58u
meas tran vb_n4 find v(xh.xplate_n.b4) at=3.78u
meas tran q_p3 integ i(vmp) from=3.78u to=3.98u
meas tran r_p3 integ i(vmp) from=3.9u to=3.98u
meas tran va_p3 find v(xh.xplate_p.b3) at=3.78u
meas tran vb_p3 find v(xh.xplate_p.b3) at=3.98u
meas tran q_n3 integ i(vmn) from=3.78u to=3.98u
meas tran r_n3 integ i(vmn) from=3.9u to=3.98u
meas tran va_n3 find v(xh.xplate_n.b3) at=3.78u
meas tran vb_n3 find v(xh.xplate_n.b3) at=3.98u
meas tran q_p2 integ i(vmp) from=3.98u to=4.18u
meas tran r_p2 integ i(vmp) from=4.1u to=4.18u
meas tran va_p2 find v(xh.xplate_p.b2) at=3.98u
meas tran vb_p2 find v(xh.xplate_p.b2) at=4.18u
meas tran q_n2 integ i(vmn) from=3.98u to=4.18u
meas tran r_n2 integ i(vmn) from=4.1u to=4.18u
meas tran va_n2 find v(xh.xplate_n.b2) at=3.98u
meas tran vb_n2 find v(xh.xplate_n.b2) at=4.18u
meas tran q_p1 integ i(vmp) from=4.18u to=4.38u
meas tran r_p1 integ i(vmp) from=4.3u to=4.38u
meas tran va_p1 find v(xh.xplate_p.b1) at=4.18u
meas tran vb_p1 find v(xh.xplate_p.b1) at=4.38u
meas tran q_n1 integ i(vmn) from=4.18u to=4.38u
meas tran r_n1 integ i(vmn) from=4.3u to=4.38u
meas tran va_n1 find v(xh.xplate_n.b1) at=4.18u
meas tran vb_n1 find v(xh.xplate_n.b1) at=4.38u
meas tran q_p0 integ i(vmp) from=4.38u to=4.58u
meas tran r_p0 integ i(vmp) from=4.5u to=4.58u
meas tran va_p0 find v(xh.xplate_p.b0) at=4.38u
meas tran vb_p0 find v(xh.xplate_p.b0) at=4.58u
meas tran q_n0 integ i(vmn) from=4.38u to=4.58u
meas tran r_n0 integ i(vmn) from=4.5u to=4.58u
meas tran va_n0 find v(xh.xplate_n.b0) at=4.38u
meas tran vb_n0 find v(xh.xplate_n.b0) at=4.58u
let failed = 0
foreach name $measures
  if $name >= 1e99
    echo "dac: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  echo "dac: $&failed measures failed"
  quit 1
end
let v_cm = (v_cm_p + v_cm_n) / 2
let ctop_reset_p_pf = abs(q_cp - l_cp * 550 / 200) / dvstep * 1e12
let ctop_reset_n_pf = abs(q_cn - l_cn * 550 / 200) / dvstep * 1e12
let ctop_int_p_pf = abs(q_ip - l_ip * 550 / 200) / dvstep * 1e12
let ctop_int_n_pf = abs(q_in - l_in * 550 / 200) / dvstep * 1e12
let ctop_p_pf = max(ctop_reset_p_pf, ctop_int_p_pf)
let ctop_n_pf = max(ctop_reset_n_pf, ctop_int_n_pf)
let ctop_reset_pf = max(ctop_reset_p_pf, ctop_reset_n_pf)
let ctop_int_pf = max(ctop_int_p_pf, ctop_int_n_pf)
let ctop_pf = max(ctop_p_pf, ctop_n_pf)
echo "v_cm = $&v_cm"
echo "vexc = $&vexc_v"
echo "ctop_reset_p_pf = $&ctop_reset_p_pf"
echo "ctop_reset_n_pf = $&ctop_reset_n_pf"
echo "ctop_int_p_pf = $&ctop_int_p_pf"
echo "ctop_int_n_pf = $&ctop_int_n_pf"
echo "ctop_p_pf = $&ctop_p_pf"
echo "ctop_n_pf = $&ctop_n_pf"
echo "ctop_reset_pf = $&ctop_reset_pf"
echo "ctop_int_pf = $&ctop_int_pf"
echo "ctop_pf = $&ctop_pf"
let w_p9_ff = abs((q_p9 - r_p9 * 200 / 80) / (vb_p9 - va_p9)) * 1e15
echo "w_p9_ff = $&w_p9_ff"
let w_n9_ff = abs((q_n9 - r_n9 * 200 / 80) / (vb_n9 - va_n9)) * 1e15
echo "w_n9_ff = $&w_n9_ff"
let w_p8_ff = abs((q_p8 - r_p8 * 200 / 80) / (vb_p8 - va_p8)) * 1e15
echo "w_p8_ff = $&w_p8_ff"
let w_n8_ff = abs((q_n8 - r_n8 * 200 / 80) / (vb_n8 - va_n8)) * 1e15
echo "w_n8_ff = $&w_n8_ff"
let w_p7_ff = abs((q_p7 - r_p7 * 200 / 80) / (vb_p7 - va_p7)) * 1e15
echo "w_p7_ff = $&w_p7_ff"
let w_n7_ff = abs((q_n7 - r_n7 * 200 / 80) / (vb_n7 - va_n7)) * 1e15
echo "w_n7_ff = $&w_n7_ff"
let w_p6_ff = abs((q_p6 - r_p6 * 200 / 80) / (vb_p6 - va_p6)) * 1e15
echo "w_p6_ff = $&w_p6_ff"
let w_n6_ff = abs((q_n6 - r_n6 * 200 / 80) / (vb_n6 - va_n6)) * 1e15
echo "w_n6_ff = $&w_n6_ff"
let w_p5_ff = abs((q_p5 - r_p5 * 200 / 80) / (vb_p5 - va_p5)) * 1e15
echo "w_p5_ff = $&w_p5_ff"
let w_n5_ff = abs((q_n5 - r_n5 * 200 / 80) / (vb_n5 - va_n5)) * 1e15
echo "w_n5_ff = $&w_n5_ff"
let w_p4_ff = abs((q_p4 - r_p4 * 200 / 80) / (vb_p4 - va_p4)) * 1e15
echo "w_p4_ff = $&w_p4_ff"
let w_n4_ff = abs((q_n4 - r_n4 * 200 / 80) / (vb_n4 - va_n4)) * 1e15
echo "w_n4_ff = $&w_n4_ff"
let w_p3_ff = abs((q_p3 - r_p3 * 200 / 80) / (vb_p3 - va_p3)) * 1e15
echo "w_p3_ff = $&w_p3_ff"
let w_n3_ff = abs((q_n3 - r_n3 * 200 / 80) / (vb_n3 - va_n3)) * 1e15
echo "w_n3_ff = $&w_n3_ff"
let w_p2_ff = abs((q_p2 - r_p2 * 200 / 80) / (vb_p2 - va_p2)) * 1e15
echo "w_p2_ff = $&w_p2_ff"
let w_n2_ff = abs((q_n2 - r_n2 * 200 / 80) / (vb_n2 - va_n2)) * 1e15
echo "w_n2_ff = $&w_n2_ff"
let w_p1_ff = abs((q_p1 - r_p1 * 200 / 80) / (vb_p1 - va_p1)) * 1e15
echo "w_p1_ff = $&w_p1_ff"
let w_n1_ff = abs((q_n1 - r_n1 * 200 / 80) / (vb_n1 - va_n1)) * 1e15
echo "w_n1_ff = $&w_n1_ff"
let w_p0_ff = abs((q_p0 - r_p0 * 200 / 80) / (vb_p0 - va_p0)) * 1e15
echo "w_p0_ff = $&w_p0_ff"
let w_n0_ff = abs((q_n0 - r_n0 * 200 / 80) / (vb_n0 - va_n0)) * 1e15
echo "w_n0_ff = $&w_n0_ff"
.endc
.end
