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

* reset released at 200 ns and the electrode excited at 500 ns, as in a
* conversion, after which the high-side gate holds the electrode at VEXC
vrst  s_rst  0 pwl(0 {vdd} 200n {vdd} 202n 0)
velo  s_elo  0 pwl(0 {vdd} 350n {vdd} 352n 0)
vehi  s_ehi  0 pwl(0 0 500n 0 502n {vdd})
xrst  s_rst  c_rst  vdd vss ctl_buf
xelo  s_elo  c_elo  vdd vss ctl_buf
xehi  s_ehi  c_ehi  vdd vss ctl_buf

* Each bit toggles away from CODE = 512 for 200 ns, MSB first, on the dac
* bench's timing. After an LSB edge the floating bridge node leaks about 10 pA
* onto the plate, so a shorter window would read other LSB weights.
vc9  s_c9  0 pwl(0 {vdd} 2000n {vdd} 2002n 0 2200n 0 2202n {vdd})
vcn9 s_cn9 0 pwl(0 0 2000n 0 2002n {vdd} 2200n {vdd} 2202n 0)
xc9  s_c9  c9  vdd vss ctl_buf
xcn9 s_cn9 cn9 vdd vss ctl_buf
vc8  s_c8  0 pwl(0 0 2400n 0 2402n {vdd} 2600n {vdd} 2602n 0)
vcn8 s_cn8 0 pwl(0 {vdd} 2400n {vdd} 2402n 0 2600n 0 2602n {vdd})
xc8  s_c8  c8  vdd vss ctl_buf
xcn8 s_cn8 cn8 vdd vss ctl_buf
vc7  s_c7  0 pwl(0 0 2800n 0 2802n {vdd} 3000n {vdd} 3002n 0)
vcn7 s_cn7 0 pwl(0 {vdd} 2800n {vdd} 2802n 0 3000n 0 3002n {vdd})
xc7  s_c7  c7  vdd vss ctl_buf
xcn7 s_cn7 cn7 vdd vss ctl_buf
vc6  s_c6  0 pwl(0 0 3200n 0 3202n {vdd} 3400n {vdd} 3402n 0)
vcn6 s_cn6 0 pwl(0 {vdd} 3200n {vdd} 3202n 0 3400n 0 3402n {vdd})
xc6  s_c6  c6  vdd vss ctl_buf
xcn6 s_cn6 cn6 vdd vss ctl_buf
vc5  s_c5  0 pwl(0 0 3600n 0 3602n {vdd} 3800n {vdd} 3802n 0)
vcn5 s_cn5 0 pwl(0 {vdd} 3600n {vdd} 3602n 0 3800n 0 3802n {vdd})
xc5  s_c5  c5  vdd vss ctl_buf
xcn5 s_cn5 cn5 vdd vss ctl_buf
vc4  s_c4  0 pwl(0 0 4000n 0 4002n {vdd} 4200n {vdd} 4202n 0)
vcn4 s_cn4 0 pwl(0 {vdd} 4000n {vdd} 4002n 0 4200n 0 4202n {vdd})
xc4  s_c4  c4  vdd vss ctl_buf
xcn4 s_cn4 cn4 vdd vss ctl_buf
vc3  s_c3  0 pwl(0 0 4400n 0 4402n {vdd} 4600n {vdd} 4602n 0)
vcn3 s_cn3 0 pwl(0 {vdd} 4400n {vdd} 4402n 0 4600n 0 4602n {vdd})
xc3  s_c3  c3  vdd vss ctl_buf
xcn3 s_cn3 cn3 vdd vss ctl_buf
vc2  s_c2  0 pwl(0 0 4800n 0 4802n {vdd} 5000n {vdd} 5002n 0)
vcn2 s_cn2 0 pwl(0 {vdd} 4800n {vdd} 4802n 0 5000n 0 5002n {vdd})
xc2  s_c2  c2  vdd vss ctl_buf
xcn2 s_cn2 cn2 vdd vss ctl_buf
vc1  s_c1  0 pwl(0 0 5200n 0 5202n {vdd} 5400n {vdd} 5402n 0)
vcn1 s_cn1 0 pwl(0 {vdd} 5200n {vdd} 5202n 0 5400n 0 5402n {vdd})
xc1  s_c1  c1  vdd vss ctl_buf
xcn1 s_cn1 cn1 vdd vss ctl_buf
vc0  s_c0  0 pwl(0 0 5600n 0 5602n {vdd} 5800n {vdd} 5802n 0)
vcn0 s_cn0 0 pwl(0 {vdd} 5600n {vdd} 5602n 0 5800n 0 5802n {vdd})
xc0  s_c0  c0  vdd vss ctl_buf
xcn0 s_cn0 cn0 vdd vss ctl_buf

* ----------------------------------------------------------------------------
* Converter core: plates float to V_CM, then the meters hold them
* ----------------------------------------------------------------------------
xa vdd vexc vss exc top_p top_n c_rst c_ehi c_elo c_lo
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ cmp_p cmp_n onager_analog
carm_p exc top_p {c_arm}
carm_n exc top_n {c_arm}
cpar_p top_p 0 {c_par}
cpar_n top_n 0 {c_par}

* the meters close at 1450 ns, once V_CM is read, and step the plates by
* dvstep at 1600 ns; 100 Ohm in series keeps the step solvable at ff_hot and
* settles in 1 ns
.model meter_switch sw vt=0.5 vh=0 ron=1 roff=1e15
vclose close 0 pwl(0 0 1450n 0 1452n 1)
smp top_p held_p close 0 meter_switch
smn top_n held_n close 0 meter_switch
rmp meter_p held_p 100
rmn meter_n held_n 100
vmp meter_p 0 pwl(0 {vhold} 1600n {vhold} 1610n {vhold+dvstep})
vmn meter_n 0 pwl(0 {vhold} 1600n {vhold} 1610n {vhold+dvstep})

* reservoir plates held at the rails, as at the start of a decision, where the
* input pair's gates load the plates most; in reset the FIA's own switches
* hold them there already
vrt xa.xcmp.rt 0 {vdd}
vrb xa.xcmp.rb 0 0

.csparam dvstep = {dvstep}
.csparam vexc_v = {vexc_v}

* tolerances for the extracted comparator: doc/failures/gear-idle-timestep.rst
.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17 gmin=1e-11
.tran 1n 6u

.control
run
* a failed measure keeps the preset value, which the checks below catch
set measures = ( v_cm_p v_cm_n q_cp q_cn )
set measures = ( $measures q_p9 va_p9 vb_p9 q_n9 va_n9 vb_n9 )
set measures = ( $measures q_p8 va_p8 vb_p8 q_n8 va_n8 vb_n8 )
set measures = ( $measures q_p7 va_p7 vb_p7 q_n7 va_n7 vb_n7 )
set measures = ( $measures q_p6 va_p6 vb_p6 q_n6 va_n6 vb_n6 )
set measures = ( $measures q_p5 va_p5 vb_p5 q_n5 va_n5 vb_n5 )
set measures = ( $measures q_p4 va_p4 vb_p4 q_n4 va_n4 vb_n4 )
set measures = ( $measures q_p3 va_p3 vb_p3 q_n3 va_n3 vb_n3 )
set measures = ( $measures q_p2 va_p2 vb_p2 q_n2 va_n2 vb_n2 )
set measures = ( $measures q_p1 va_p1 vb_p1 q_n1 va_n1 vb_n1 )
set measures = ( $measures q_p0 va_p0 vb_p0 q_n0 va_n0 vb_n0 )
foreach name $measures
  let $name = 1e99
end
* V_CM 900 ns after the excitation, as in the dac bench
meas tran v_cm_p find v(top_p) at=1400n
meas tran v_cm_n find v(top_n) at=1400n
meas tran q_cp integ i(vmp) from=1550n to=1800n
meas tran q_cn integ i(vmn) from=1550n to=1800n
meas tran q_p9 integ i(vmp) from=1980n to=2180n
meas tran va_p9 find v(xa.bp9) at=1980n
meas tran vb_p9 find v(xa.bp9) at=2180n
meas tran q_n9 integ i(vmn) from=1980n to=2180n
meas tran va_n9 find v(xa.bn9) at=1980n
meas tran vb_n9 find v(xa.bn9) at=2180n
meas tran q_p8 integ i(vmp) from=2380n to=2580n
meas tran va_p8 find v(xa.bp8) at=2380n
meas tran vb_p8 find v(xa.bp8) at=2580n
meas tran q_n8 integ i(vmn) from=2380n to=2580n
meas tran va_n8 find v(xa.bn8) at=2380n
meas tran vb_n8 find v(xa.bn8) at=2580n
meas tran q_p7 integ i(vmp) from=2780n to=2980n
meas tran va_p7 find v(xa.bp7) at=2780n
meas tran vb_p7 find v(xa.bp7) at=2980n
meas tran q_n7 integ i(vmn) from=2780n to=2980n
meas tran va_n7 find v(xa.bn7) at=2780n
meas tran vb_n7 find v(xa.bn7) at=2980n
meas tran q_p6 integ i(vmp) from=3180n to=3380n
meas tran va_p6 find v(xa.bp6) at=3180n
meas tran vb_p6 find v(xa.bp6) at=3380n
meas tran q_n6 integ i(vmn) from=3180n to=3380n
meas tran va_n6 find v(xa.bn6) at=3180n
meas tran vb_n6 find v(xa.bn6) at=3380n
meas tran q_p5 integ i(vmp) from=3580n to=3780n
meas tran va_p5 find v(xa.bp5) at=3580n
meas tran vb_p5 find v(xa.bp5) at=3780n
meas tran q_n5 integ i(vmn) from=3580n to=3780n
meas tran va_n5 find v(xa.bn5) at=3580n
meas tran vb_n5 find v(xa.bn5) at=3780n
meas tran q_p4 integ i(vmp) from=3980n to=4180n
meas tran va_p4 find v(xa.bp4) at=3980n
meas tran vb_p4 find v(xa.bp4) at=4180n
meas tran q_n4 integ i(vmn) from=3980n to=4180n
meas tran va_n4 find v(xa.bn4) at=3980n
meas tran vb_n4 find v(xa.bn4) at=4180n
meas tran q_p3 integ i(vmp) from=4380n to=4580n
meas tran va_p3 find v(xa.bp3) at=4380n
meas tran vb_p3 find v(xa.bp3) at=4580n
meas tran q_n3 integ i(vmn) from=4380n to=4580n
meas tran va_n3 find v(xa.bn3) at=4380n
meas tran vb_n3 find v(xa.bn3) at=4580n
meas tran q_p2 integ i(vmp) from=4780n to=4980n
meas tran va_p2 find v(xa.bp2) at=4780n
meas tran vb_p2 find v(xa.bp2) at=4980n
meas tran q_n2 integ i(vmn) from=4780n to=4980n
meas tran va_n2 find v(xa.bn2) at=4780n
meas tran vb_n2 find v(xa.bn2) at=4980n
meas tran q_p1 integ i(vmp) from=5180n to=5380n
meas tran va_p1 find v(xa.bp1) at=5180n
meas tran vb_p1 find v(xa.bp1) at=5380n
meas tran q_n1 integ i(vmn) from=5180n to=5380n
meas tran va_n1 find v(xa.bn1) at=5180n
meas tran vb_n1 find v(xa.bn1) at=5380n
meas tran q_p0 integ i(vmp) from=5580n to=5780n
meas tran va_p0 find v(xa.bp0) at=5580n
meas tran vb_p0 find v(xa.bp0) at=5780n
meas tran q_n0 integ i(vmn) from=5580n to=5780n
meas tran va_n0 find v(xa.bn0) at=5580n
meas tran vb_n0 find v(xa.bn0) at=5780n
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
let ctop_p_pf = abs(q_cp) / dvstep * 1e12
let ctop_n_pf = abs(q_cn) / dvstep * 1e12
echo "v_cm = $&v_cm"
echo "vexc = $&vexc_v"
echo "ctop_p_pf = $&ctop_p_pf"
echo "ctop_n_pf = $&ctop_n_pf"
let w_p9_ff = abs(q_p9 / (vb_p9 - va_p9)) * 1e15
echo "w_p9_ff = $&w_p9_ff"
let w_n9_ff = abs(q_n9 / (vb_n9 - va_n9)) * 1e15
echo "w_n9_ff = $&w_n9_ff"
let w_p8_ff = abs(q_p8 / (vb_p8 - va_p8)) * 1e15
echo "w_p8_ff = $&w_p8_ff"
let w_n8_ff = abs(q_n8 / (vb_n8 - va_n8)) * 1e15
echo "w_n8_ff = $&w_n8_ff"
let w_p7_ff = abs(q_p7 / (vb_p7 - va_p7)) * 1e15
echo "w_p7_ff = $&w_p7_ff"
let w_n7_ff = abs(q_n7 / (vb_n7 - va_n7)) * 1e15
echo "w_n7_ff = $&w_n7_ff"
let w_p6_ff = abs(q_p6 / (vb_p6 - va_p6)) * 1e15
echo "w_p6_ff = $&w_p6_ff"
let w_n6_ff = abs(q_n6 / (vb_n6 - va_n6)) * 1e15
echo "w_n6_ff = $&w_n6_ff"
let w_p5_ff = abs(q_p5 / (vb_p5 - va_p5)) * 1e15
echo "w_p5_ff = $&w_p5_ff"
let w_n5_ff = abs(q_n5 / (vb_n5 - va_n5)) * 1e15
echo "w_n5_ff = $&w_n5_ff"
let w_p4_ff = abs(q_p4 / (vb_p4 - va_p4)) * 1e15
echo "w_p4_ff = $&w_p4_ff"
let w_n4_ff = abs(q_n4 / (vb_n4 - va_n4)) * 1e15
echo "w_n4_ff = $&w_n4_ff"
let w_p3_ff = abs(q_p3 / (vb_p3 - va_p3)) * 1e15
echo "w_p3_ff = $&w_p3_ff"
let w_n3_ff = abs(q_n3 / (vb_n3 - va_n3)) * 1e15
echo "w_n3_ff = $&w_n3_ff"
let w_p2_ff = abs(q_p2 / (vb_p2 - va_p2)) * 1e15
echo "w_p2_ff = $&w_p2_ff"
let w_n2_ff = abs(q_n2 / (vb_n2 - va_n2)) * 1e15
echo "w_n2_ff = $&w_n2_ff"
let w_p1_ff = abs(q_p1 / (vb_p1 - va_p1)) * 1e15
echo "w_p1_ff = $&w_p1_ff"
let w_n1_ff = abs(q_n1 / (vb_n1 - va_n1)) * 1e15
echo "w_n1_ff = $&w_n1_ff"
let w_p0_ff = abs(q_p0 / (vb_p0 - va_p0)) * 1e15
echo "w_p0_ff = $&w_p0_ff"
let w_n0_ff = abs(q_n0 / (vb_n0 - va_n0)) * 1e15
echo "w_n0_ff = $&w_n0_ff"
.endc
.end
