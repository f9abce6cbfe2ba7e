* onager-bridge weights bench: DAC weights, V_CM and plate capacitance in reset
* ============================================================================
* weights.sp               DAC weights, V_CM and plate in reset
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
* the plates are held near V_CM, where the weights barely move with the level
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

vlo  s_lo 0 0
xlo  s_lo c_lo vdd vss ctl_buf

* a decision on the grounded plates at 100 ns sets the comparator's reset
* state, as cycle 15 of the frame does; 30 ns of clock is ten times the
* decision time, and V_CM moved 15 uV from a 100 ns clock at tt
vck   s_ck   0 pwl(0 0 100n 0 102n {vdd} 130n {vdd} 132n 0)
xck   s_ck   c_ck   vdd vss ctl_buf

* reset released at 500 ns and the electrode excited at 800 ns, as in a
* conversion, after which the high-side gate holds the electrode at VEXC
vrst  s_rst  0 pwl(0 {vdd} 500n {vdd} 502n 0)
velo  s_elo  0 pwl(0 {vdd} 650n {vdd} 652n 0)
vehi  s_ehi  0 pwl(0 0 800n 0 802n {vdd})
xrst  s_rst  c_rst  vdd vss ctl_buf
xelo  s_elo  c_elo  vdd vss ctl_buf
xehi  s_ehi  c_ehi  vdd vss ctl_buf

* One bit steps every 200 ns, MSB first, on the dac bench's timing: bit 9
* falls from CODE = 512, then each lower bit rises and stays, so that every
* edge is a bit's step and none is spent returning to 512.
vc9  s_c9  0 pwl(0 {vdd} 2300n {vdd} 2302n 0)
vcn9 s_cn9 0 pwl(0 0 2300n 0 2302n {vdd})
xc9  s_c9  c9  vdd vss ctl_buf
xcn9 s_cn9 cn9 vdd vss ctl_buf
vc8  s_c8  0 pwl(0 0 2500n 0 2502n {vdd})
vcn8 s_cn8 0 pwl(0 {vdd} 2500n {vdd} 2502n 0)
xc8  s_c8  c8  vdd vss ctl_buf
xcn8 s_cn8 cn8 vdd vss ctl_buf
vc7  s_c7  0 pwl(0 0 2700n 0 2702n {vdd})
vcn7 s_cn7 0 pwl(0 {vdd} 2700n {vdd} 2702n 0)
xc7  s_c7  c7  vdd vss ctl_buf
xcn7 s_cn7 cn7 vdd vss ctl_buf
vc6  s_c6  0 pwl(0 0 2900n 0 2902n {vdd})
vcn6 s_cn6 0 pwl(0 {vdd} 2900n {vdd} 2902n 0)
xc6  s_c6  c6  vdd vss ctl_buf
xcn6 s_cn6 cn6 vdd vss ctl_buf
vc5  s_c5  0 pwl(0 0 3100n 0 3102n {vdd})
vcn5 s_cn5 0 pwl(0 {vdd} 3100n {vdd} 3102n 0)
xc5  s_c5  c5  vdd vss ctl_buf
xcn5 s_cn5 cn5 vdd vss ctl_buf
vc4  s_c4  0 pwl(0 0 3300n 0 3302n {vdd})
vcn4 s_cn4 0 pwl(0 {vdd} 3300n {vdd} 3302n 0)
xc4  s_c4  c4  vdd vss ctl_buf
xcn4 s_cn4 cn4 vdd vss ctl_buf
vc3  s_c3  0 pwl(0 0 3500n 0 3502n {vdd})
vcn3 s_cn3 0 pwl(0 {vdd} 3500n {vdd} 3502n 0)
xc3  s_c3  c3  vdd vss ctl_buf
xcn3 s_cn3 cn3 vdd vss ctl_buf
vc2  s_c2  0 pwl(0 0 3700n 0 3702n {vdd})
vcn2 s_cn2 0 pwl(0 {vdd} 3700n {vdd} 3702n 0)
xc2  s_c2  c2  vdd vss ctl_buf
xcn2 s_cn2 cn2 vdd vss ctl_buf
vc1  s_c1  0 pwl(0 0 3900n 0 3902n {vdd})
vcn1 s_cn1 0 pwl(0 {vdd} 3900n {vdd} 3902n 0)
xc1  s_c1  c1  vdd vss ctl_buf
xcn1 s_cn1 cn1 vdd vss ctl_buf
vc0  s_c0  0 pwl(0 0 4100n 0 4102n {vdd})
vcn0 s_cn0 0 pwl(0 {vdd} 4100n {vdd} 4102n 0)
xc0  s_c0  c0  vdd vss ctl_buf
xcn0 s_cn0 cn0 vdd vss ctl_buf

* ----------------------------------------------------------------------------
* Converter core: plates float to V_CM, then the meters hold them
* ----------------------------------------------------------------------------
xa vdd vexc vss exc top_p top_n c_rst c_ehi c_elo c_ck
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ cmp_p cmp_n onager_analog
carm_p exc top_p {c_arm}
carm_n exc top_n {c_arm}
cpar_p top_p 0 {c_par}
cpar_n top_n 0 {c_par}

* the meters close at 1750 ns, once V_CM is read, and step the plates by
* dvstep at 1900 ns; 100 Ohm in series keeps the step solvable at ff_hot and
* settles in 1 ns
.model meter_switch sw vt=0.5 vh=0 ron=1 roff=1e15
vclose close 0 pwl(0 0 1750n 0 1752n 1)
smp top_p held_p close 0 meter_switch
smn top_n held_n close 0 meter_switch
rmp meter_p held_p 100
rmn meter_n held_n 100
vmp meter_p 0 pwl(0 {vhold} 1900n {vhold} 1910n {vhold+dvstep})
vmn meter_n 0 pwl(0 {vhold} 1900n {vhold} 1910n {vhold+dvstep})

* reservoir plates held at the rails, as at the start of a decision, where the
* input pair's gates load the plates most; in reset the FIA's own switches
* hold them there already
vrt xa.xcmp.rt 0 {vdd}
vrb xa.xcmp.rb 0 0

.csparam dvstep = {dvstep}
.csparam vexc_v = {vexc_v}

* tolerances for the extracted comparator: doc/failures/gear-idle-timestep.rst;
* reltol 1e-4 instead of the dac bench's 1e-5 halves the run and moved the
* weights by under 0.15 % and the model's INL by under 0.03 LSB
.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 gmin=1e-11
* KLU, the faster solver on a netlist of this size
.options klu
.tran 4n 4.3u

.control
run
* a failed measure keeps the preset value, which the checks below catch
set measures = ( v_cm_p v_cm_n q_cp q_cn l_cp l_cn )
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
* V_CM 900 ns after the excitation, as in the dac bench
meas tran v_cm_p find v(top_p) at=1700n
meas tran v_cm_n find v(top_n) at=1700n
* The held plates leak a few nA at ff_hot, mostly through the reset
* switches and the drifting bridge node, so each window's charge loses the
* leakage measured over its own settled tail (l_ and r_ measures).
meas tran q_cp integ i(vmp) from=1850n to=2100n
meas tran q_cn integ i(vmn) from=1850n to=2100n
meas tran l_cp integ i(vmp) from=2000n to=2100n
meas tran l_cn integ i(vmn) from=2000n to=2100n
meas tran q_p9 integ i(vmp) from=2280n to=2480n
meas tran r_p9 integ i(vmp) from=2400n to=2480n
meas tran va_p9 find v(xa.xplate_p.b9) at=2280n
meas tran vb_p9 find v(xa.xplate_p.b9) at=2480n
meas tran q_n9 integ i(vmn) from=2280n to=2480n
meas tran r_n9 integ i(vmn) from=2400n to=2480n
meas tran va_n9 find v(xa.xplate_n.b9) at=2280n
meas tran vb_n9 find v(xa.xplate_n.b9) at=2480n
meas tran q_p8 integ i(vmp) from=2480n to=2680n
meas tran r_p8 integ i(vmp) from=2600n to=2680n
meas tran va_p8 find v(xa.xplate_p.b8) at=2480n
meas tran vb_p8 find v(xa.xplate_p.b8) at=2680n
meas tran q_n8 integ i(vmn) from=2480n to=2680n
meas tran r_n8 integ i(vmn) from=2600n to=2680n
meas tran va_n8 find v(xa.xplate_n.b8) at=2480n
meas tran vb_n8 find v(xa.xplate_n.b8) at=2680n
meas tran q_p7 integ i(vmp) from=2680n to=2880n
meas tran r_p7 integ i(vmp) from=2800n to=2880n
meas tran va_p7 find v(xa.xplate_p.b7) at=2680n
meas tran vb_p7 find v(xa.xplate_p.b7) at=2880n
meas tran q_n7 integ i(vmn) from=2680n to=2880n
meas tran r_n7 integ i(vmn) from=2800n to=2880n
meas tran va_n7 find v(xa.xplate_n.b7) at=2680n
meas tran vb_n7 find v(xa.xplate_n.b7) at=2880n
meas tran q_p6 integ i(vmp) from=2880n to=3080n
meas tran r_p6 integ i(vmp) from=3000n to=3080n
meas tran va_p6 find v(xa.xplate_p.b6) at=2880n
meas tran vb_p6 find v(xa.xplate_p.b6) at=3080n
meas tran q_n6 integ i(vmn) from=2880n to=3080n
meas tran r_n6 integ i(vmn) from=3000n to=3080n
meas tran va_n6 find v(xa.xplate_n.b6) at=2880n
meas tran vb_n6 find v(xa.xplate_n.b6) at=3080n
meas tran q_p5 integ i(vmp) from=3080n to=3280n
meas tran r_p5 integ i(vmp) from=3200n to=3280n
meas tran va_p5 find v(xa.xplate_p.b5) at=3080n
meas tran vb_p5 find v(xa.xplate_p.b5) at=3280n
meas tran q_n5 integ i(vmn) from=3080n to=3280n
meas tran r_n5 integ i(vmn) from=3200n to=3280n
meas tran va_n5 find v(xa.xplate_n.b5) at=3080n
meas tran vb_n5 find v(xa.xplate_n.b5) at=3280n
meas tran q_p4 integ i(vmp) from=3280n to=3480n
meas tran r_p4 integ i(vmp) from=3400n to=3480n
meas tran va_p4 find v(xa.xplate_p.b4) at=3280n
meas tran vb_p4 find v(xa.xplate_p.b4) at=3480n
meas tran q_n4 integ i(vmn) from=3280n to=3480n
meas tran r_n4 integ i(vmn) from=3400n to=3480n
meas tran va_n4 find v(xa.xplate_n.b4) at=3280n
meas tran vb_n4 find v(xa.xplate_n.b4) at=3480n
meas tran q_p3 integ i(vmp) from=3480n to=3680n
meas tran r_p3 integ i(vmp) from=3600n to=3680n
meas tran va_p3 find v(xa.xplate_p.b3) at=3480n
meas tran vb_p3 find v(xa.xplate_p.b3) at=3680n
meas tran q_n3 integ i(vmn) from=3480n to=3680n
meas tran r_n3 integ i(vmn) from=3600n to=3680n
meas tran va_n3 find v(xa.xplate_n.b3) at=3480n
meas tran vb_n3 find v(xa.xplate_n.b3) at=3680n
meas tran q_p2 integ i(vmp) from=3680n to=3880n
meas tran r_p2 integ i(vmp) from=3800n to=3880n
meas tran va_p2 find v(xa.xplate_p.b2) at=3680n
meas tran vb_p2 find v(xa.xplate_p.b2) at=3880n
meas tran q_n2 integ i(vmn) from=3680n to=3880n
meas tran r_n2 integ i(vmn) from=3800n to=3880n
meas tran va_n2 find v(xa.xplate_n.b2) at=3680n
meas tran vb_n2 find v(xa.xplate_n.b2) at=3880n
meas tran q_p1 integ i(vmp) from=3880n to=4080n
meas tran r_p1 integ i(vmp) from=4000n to=4080n
meas tran va_p1 find v(xa.xplate_p.b1) at=3880n
meas tran vb_p1 find v(xa.xplate_p.b1) at=4080n
meas tran q_n1 integ i(vmn) from=3880n to=4080n
meas tran r_n1 integ i(vmn) from=4000n to=4080n
meas tran va_n1 find v(xa.xplate_n.b1) at=3880n
meas tran vb_n1 find v(xa.xplate_n.b1) at=4080n
meas tran q_p0 integ i(vmp) from=4080n to=4280n
meas tran r_p0 integ i(vmp) from=4200n to=4280n
meas tran va_p0 find v(xa.xplate_p.b0) at=4080n
meas tran vb_p0 find v(xa.xplate_p.b0) at=4280n
meas tran q_n0 integ i(vmn) from=4080n to=4280n
meas tran r_n0 integ i(vmn) from=4200n to=4280n
meas tran va_n0 find v(xa.xplate_n.b0) at=4080n
meas tran vb_n0 find v(xa.xplate_n.b0) at=4280n
let failed = 0
foreach name $measures
  if $name >= 1e99
    echo "weights: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  echo "weights: $&failed measures failed"
  quit 1
end
let v_cm = (v_cm_p + v_cm_n) / 2
let ctop_p_pf = abs(q_cp - l_cp * 250 / 100) / dvstep * 1e12
let ctop_n_pf = abs(q_cn - l_cn * 250 / 100) / dvstep * 1e12
echo "v_cm = $&v_cm"
echo "vexc = $&vexc_v"
echo "ctop_p_pf = $&ctop_p_pf"
echo "ctop_n_pf = $&ctop_n_pf"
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
