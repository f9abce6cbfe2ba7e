* onager-bridge kickback bench: comparator kick on a 400 fF bridge of either sign
* ============================================================================
* kickback.sp              comparator kick on unequal plates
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
* Supplies and bench sensor
* ----------------------------------------------------------------------------
.param vexc_v   = {vdd}
.param c_arm    = 1p
.param c_par    = 0.5p
* 400 fF lies inside the range at every corner and crossing, where the
* comparator decides on a small input; kick_lsb is quoted at d_report
.param d_c      = 400f
.param d_report = 500f
* codes of the decision, set by the first pass from the plates at CODE = 512
.param code_pos = 512
.param code_neg = 512

vdd  vdd  0 {vdd}
vexc vexc 0 {vexc_v}
vss  vss  0 0

* ----------------------------------------------------------------------------
* Frame, on the edges of the 1.6 MHz clock
* ----------------------------------------------------------------------------
.param t_release = 500n
.param t_exc_lo  = 812.5n
.param t_exc     = 1125n
.param t_code    = 1750n
.param t_decide  = 2062.5n
.param t_reset   = 2375n
.param t_lsb     = 2687.5n
.param t_stop    = 3000n
.param flip_lsb  = 32
* bit 5 flips before the decision in the first pass, which stops there
.param t_flip    = 1900n

vrst s_rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+2n} 0)
velo s_elo 0 pwl(0 {vdd} {t_exc_lo} {vdd} {t_exc_lo+2n} 0)
vehi s_ehi 0 pwl(0 0 {t_exc} 0 {t_exc+2n} {vdd})
* a decision on the grounded plates at 100 ns sets the comparator's reset
* state, as cycle 15 of the frame does
vclk s_clk 0 pwl(0 0 100n 0 102n {vdd} 200n {vdd} 202n 0 {t_decide} 0 {t_decide+2n} {vdd} {t_reset} {vdd} {t_reset+2n} 0)

* ----------------------------------------------------------------------------
* Control through kit buffers, 2 ns edges from a 1 kOhm source
* ----------------------------------------------------------------------------
.subckt ctl_buf IN OUT VDD VSS
rsrc IN mid 1k
xbuf mid VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends ctl_buf

* CODE = 512 through reset and excitation, then the decision code at t_code;
* bit 5 (flip_lsb codes) flips at t_flip to measure the LSB. The code
* moves in one step where the SAR walks it bit by bit, which leaves the same
* charge on the floating plates and bridge nodes.
.subckt code_word C9 C8 C7 C6 C5 C4 C3 C2 C1 C0
+ CN9 CN8 CN7 CN6 CN5 CN4 CN3 CN2 CN1 CN0 VDD VSS params: code=512
.param b9 = {floor(code/512) - 2*floor(code/1024)}
.param b8 = {floor(code/256) - 2*floor(code/512)}
.param b7 = {floor(code/128) - 2*floor(code/256)}
.param b6 = {floor(code/64)  - 2*floor(code/128)}
.param b5 = {floor(code/32)  - 2*floor(code/64)}
.param b4 = {floor(code/16)  - 2*floor(code/32)}
.param b3 = {floor(code/8)   - 2*floor(code/16)}
.param b2 = {floor(code/4)   - 2*floor(code/8)}
.param b1 = {floor(code/2)   - 2*floor(code/4)}
.param b0 = {code            - 2*floor(code/2)}

v9  s9  0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*b9})
v8  s8  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b8})
v7  s7  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b7})
v6  s6  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b6})
v5  s5  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b5} {t_flip} {vdd*b5} {t_flip+2n} {vdd*(1-b5)})
v4  s4  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b4})
v3  s3  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b3})
v2  s2  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b2})
v1  s1  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b1})
v0  s0  0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*b0})
vn9 sn9 0 pwl(0 0 {t_code} 0 {t_code+2n} {vdd*(1-b9)})
vn8 sn8 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b8)})
vn7 sn7 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b7)})
vn6 sn6 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b6)})
vn5 sn5 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b5)} {t_flip} {vdd*(1-b5)} {t_flip+2n} {vdd*b5})
vn4 sn4 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b4)})
vn3 sn3 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b3)})
vn2 sn2 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b2)})
vn1 sn1 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b1)})
vn0 sn0 0 pwl(0 {vdd} {t_code} {vdd} {t_code+2n} {vdd*(1-b0)})

x9  s9  C9  VDD VSS ctl_buf
x8  s8  C8  VDD VSS ctl_buf
x7  s7  C7  VDD VSS ctl_buf
x6  s6  C6  VDD VSS ctl_buf
x5  s5  C5  VDD VSS ctl_buf
x4  s4  C4  VDD VSS ctl_buf
x3  s3  C3  VDD VSS ctl_buf
x2  s2  C2  VDD VSS ctl_buf
x1  s1  C1  VDD VSS ctl_buf
x0  s0  C0  VDD VSS ctl_buf
xn9 sn9 CN9 VDD VSS ctl_buf
xn8 sn8 CN8 VDD VSS ctl_buf
xn7 sn7 CN7 VDD VSS ctl_buf
xn6 sn6 CN6 VDD VSS ctl_buf
xn5 sn5 CN5 VDD VSS ctl_buf
xn4 sn4 CN4 VDD VSS ctl_buf
xn3 sn3 CN3 VDD VSS ctl_buf
xn2 sn2 CN2 VDD VSS ctl_buf
xn1 sn1 CN1 VDD VSS ctl_buf
xn0 sn0 CN0 VDD VSS ctl_buf
.ends code_word

* ----------------------------------------------------------------------------
* One converter core on its sensor, arms C_A + imbalance and C_A - imbalance
* ----------------------------------------------------------------------------
.subckt bridge_frame VDD VEXC VSS S_RST S_ELO S_EHI S_CLK params: imbalance=0 code=512
xrst S_RST rst VDD VSS ctl_buf
xelo S_ELO elo VDD VSS ctl_buf
xehi S_EHI ehi VDD VSS ctl_buf
xclk S_CLK clk VDD VSS ctl_buf
xcode c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ VDD VSS code_word code={code}

xa VDD VEXC VSS exc top_p top_n rst ehi elo clk
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0
+ cmp_p cmp_n onager_analog

carm_p exc top_p {c_arm+imbalance}
carm_n exc top_n {c_arm-imbalance}
cpar_p top_p 0   {c_par}
cpar_n top_n 0   {c_par}
.ends bridge_frame

xpos vdd vexc vss s_rst s_elo s_ehi s_clk bridge_frame imbalance={d_c}  code={code_pos}
xneg vdd vexc vss s_rst s_elo s_ehi s_clk bridge_frame imbalance={-d_c} code={code_neg}

.csparam t_settled = {t_decide-1n}
.csparam t_decide  = {t_decide}
.csparam t_probe   = {t_flip-1n}
.csparam t_lsb     = {t_lsb}
.csparam t_before  = {t_lsb-1n}
.csparam t_after   = {t_stop-1n}
.csparam flip_lsb  = {flip_lsb}
.csparam d_scale   = {d_report/d_c}
.csparam supply    = {vdd}

* the idle comparator floats to where every device is off; see
* doc/failures/gear-idle-timestep.rst for these tolerances (no rshunt here)
.options method=gear reltol=1e-4 abstol=1e-10 gmin=1e-11
* KLU, the faster solver on a netlist of this size
.options klu
.tran 1n {t_stop}

* ----------------------------------------------------------------------------
* Two passes: balance codes from CODE = 512, then the kick at those codes
* ----------------------------------------------------------------------------
.control
* the latch's firing clock inside each bridge_frame
set firing = xa.xcmp.xcore.xlatch_clkd
save v(xpos.top_p) v(xpos.top_n) v(xneg.top_p) v(xneg.top_n) v(xpos.$firing) v(xneg.$firing)
let half = supply / 2

tran 1n $&t_settled
let diff_pos = v(xpos.top_p) - v(xpos.top_n)
let diff_neg = v(xneg.top_p) - v(xneg.top_n)
* a failed measure keeps the preset value, which the checks below catch
set measures = ( open_pos open_neg open_after_pos open_after_neg )
foreach name $measures
  let $name = 1e99
end
meas tran open_pos       find diff_pos at=$&t_probe
meas tran open_neg       find diff_neg at=$&t_probe
meas tran open_after_pos find diff_pos at=$&t_settled
meas tran open_after_neg find diff_neg at=$&t_settled
let failed = 0
foreach name $measures
  if $name >= 1e99
    echo "kickback: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* a higher code lowers V(TOP_P) - V(TOP_N), so balance is 512 + difference / LSB
let code_pos = floor(512 + open_pos / abs(open_after_pos - open_pos) * flip_lsb + 0.5)
let code_neg = floor(512 + open_neg / abs(open_after_neg - open_neg) * flip_lsb + 0.5)
if code_pos > 1023
  let code_pos = 1023
end
if code_pos < 0
  let code_pos = 0
end
if code_neg > 1023
  let code_neg = 1023
end
if code_neg < 0
  let code_neg = 0
end
set code_pos = "$&code_pos"
set code_neg = "$&code_neg"
set t_lsb = "$&t_lsb"
alterparam code_pos = $code_pos
alterparam code_neg = $code_neg
alterparam t_flip = $t_lsb
reset

run
let diff_pos = v(xpos.top_p) - v(xpos.top_n)
let diff_neg = v(xneg.top_p) - v(xneg.top_n)
set measures = ( settled_pos fired_pos before_pos after_pos )
set measures = ( $measures settled_neg fired_neg before_neg after_neg )
foreach name $measures
  let $name = 1e99
end
meas tran settled_pos find diff_pos at=$&t_settled
meas tran fired_pos   find diff_pos when v(xpos.$firing)=$&half rise=1 from=$&t_decide
meas tran before_pos  find diff_pos at=$&t_before
meas tran after_pos   find diff_pos at=$&t_after
meas tran settled_neg find diff_neg at=$&t_settled
meas tran fired_neg   find diff_neg when v(xneg.$firing)=$&half rise=1 from=$&t_decide
meas tran before_neg  find diff_neg at=$&t_before
meas tran after_neg   find diff_neg at=$&t_after
let failed = 0
foreach name $measures
  if $name >= 1e99
    echo "kickback: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let lsb_pos_mv  = abs(after_pos - before_pos) / flip_lsb * 1e3
let lsb_neg_mv  = abs(after_neg - before_neg) / flip_lsb * 1e3
let lsb_mv      = (lsb_pos_mv + lsb_neg_mv) / 2
* kick_pos_mv and kick_neg_mv are at +-d_c, unscaled, as the model takes
* them with d_c. The kick's even part is fixed and its odd part grows with the
* imbalance, so the kick at +-d_report is even +- odd * d_report / d_c.
let kick_pos_mv = (fired_pos - settled_pos) * 1e3
let kick_neg_mv = (fired_neg - settled_neg) * 1e3
let kick_even_mv = (kick_pos_mv + kick_neg_mv) / 2
let kick_odd_mv = (kick_pos_mv - kick_neg_mv) / 2
let kick_report_pos_mv = kick_even_mv + kick_odd_mv * d_scale
let kick_report_neg_mv = kick_even_mv - kick_odd_mv * d_scale
let rest_pos_lsb = settled_pos * 1e3 / lsb_mv
let rest_neg_lsb = settled_neg * 1e3 / lsb_mv
let kick_lsb = abs(kick_report_pos_mv) / lsb_mv
if abs(kick_report_neg_mv) / lsb_mv > kick_lsb
  let kick_lsb = abs(kick_report_neg_mv) / lsb_mv
end
echo "code_pos = $code_pos"
echo "code_neg = $code_neg"
echo "rest_pos_lsb = $&rest_pos_lsb"
echo "rest_neg_lsb = $&rest_neg_lsb"
echo "kick_pos_mv = $&kick_pos_mv"
echo "kick_neg_mv = $&kick_neg_mv"
echo "kick_report_pos_mv = $&kick_report_pos_mv"
echo "kick_report_neg_mv = $&kick_report_neg_mv"
echo "lsb_mv = $&lsb_mv"
echo "kick_lsb = $&kick_lsb"
.endc
.end
