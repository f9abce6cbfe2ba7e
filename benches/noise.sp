* onager-bridge noise bench: comparator input-referred noise, estimated from .noise
* ============================================================================
* noise.sp                 comparator input-referred noise estimate
* ============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so vn_uv is an estimate: .noise at several hold points across
* the decision window, each weighted by the window's sinc^2 response
* (onager.noise_window), and the worst point is taken.
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* input common mode near the converter's V_CM at each corner
.param vcm      = {0.48*vdd}
.param vd       = 1m
.param c_plate  = 2p
.param r_source = 1k
.csparam supply = {vdd}
.csparam vcm_v  = {vcm}
.csparam vd_v   = {vd}

* Lower limit of every .noise run. Flicker slower than 0.1 Hz (10 s of
* readings) is offset drift to the system, and its calibration removes it
* with the bridge's own offset. 0.1 Hz is also the usual low end of a
* sensor converter's low-frequency noise.
.csparam f_low  = 0.1

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* Transient: window, hold voltages and FIA gain
* ----------------------------------------------------------------------------
* the first decision only sets up the reset state that every later one
* starts from; +vd in the second decision, -vd in the third
vip s_p 0 pwl(0 {vcm+vd/2} 70n {vcm+vd/2} 71n {vcm-vd/2})
vin s_n 0 pwl(0 {vcm-vd/2} 70n {vcm-vd/2} 71n {vcm+vd/2})
rp  s_p inp {r_source}
rn  s_n inn {r_source}
cp  inp 0 {c_plate}
cn  inn 0 {c_plate}

vck s_ck 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
rck s_ck ck_m 1k
xck ck_m vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

xdut inp inn clk qp qn vdd vss comparator_wells
xlp  qp vss vss vdd vdd qp_b sky130_fd_sc_hd__inv_1
xln  qn vss vss vdd vdd qn_b sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* FIA held at one point of the window for .noise
* ----------------------------------------------------------------------------
* Reservoir plates and integration nodes are held through inductors, 1 nH in
* the transient and 1 MH for .noise,
* which fix the operating point and are open at the window's frequencies.
* The flicker spectrum moves with the held point, so .noise runs at each
* point of hold_points (percent of the window) and the worst one counts.
vnz_p nz_p 0 dc {vcm} ac 1
vnz_n nz_n 0 dc {vcm}
vnz_ck nz_ck 0 dc 0
xnz  nz_p nz_n nz_ck nz_qp nz_qn vdd vss comparator_wells
xnzp nz_qp vss vss vdd vdd nz_qp_b sky130_fd_sc_hd__inv_1
xnzn nz_qn vss vss vdd vdd nz_qn_b sky130_fd_sc_hd__inv_1

vh_rt h_rt 0 dc {vdd}
vh_rb h_rb 0 dc 0
vh_op h_op 0 dc {vdd/2}
vh_on h_on 0 dc {vdd/2}
lh_rt h_rt xnz.rt 1n
lh_rb h_rb xnz.rb 1n
lh_op h_op xnz.xcore.outp    1n
lh_on h_on xnz.xcore.outn    1n
iprobe_p 0 xnz.xcore.outp dc 0 ac 0
iprobe_n 0 xnz.xcore.outn dc 0 ac 0

* the latch inside is enabled while the clock is high, so its regenerating
* nodes are held too, at the same points as the latch alone below
lh_nln  h_ln xnz.xcore.xlatch_ln  1n
lh_nlp  h_ln xnz.xcore.xlatch_lp  1n
lh_ndi1 h_di xnz.xcore.xlatch_di1 1n
lh_ndi2 h_di xnz.xcore.xlatch_di2 1n

* ----------------------------------------------------------------------------
* Latch alone at its firing point for .noise
* ----------------------------------------------------------------------------
vlz_p lz_p 0 dc {vdd/2} ac 1
vlz_n lz_n 0 dc {vdd/2}
vlz_ck lz_ck 0 dc 0
xlz  lz_p lz_n lz_ck lz_qp lz_qn vdd vss lz_doneb latch
xlzp lz_qp vss vss vdd vdd lz_qp_b sky130_fd_sc_hd__inv_1
xlzn lz_qn vss vss vdd vdd lz_qn_b sky130_fd_sc_hd__inv_1

* latch nodes held halfway through regeneration, the same way as the FIA
vh_ln h_ln 0 dc {vdd}
vh_di h_di 0 dc {vdd}
lh_ln  h_ln xlz.ln  1n
lh_lp  h_ln xlz.lp  1n
lh_di1 h_di xlz.di1 1n
lh_di2 h_di xlz.di2 1n

.options method=gear reltol=1e-4
.save v(qp) v(qn) v(clk) v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.rt) v(xdut.rb)
+ v(xdut.xcore.xfia_clk2) v(xdut.xcore.xlatch_clkd) v(xdut.xcore.xlatch_ln) v(xdut.xcore.xlatch_lp)
+ v(xdut.xcore.xlatch_di1) v(xdut.xcore.xlatch_di2)

.control
let half = supply / 2
let failed = 0
set hold_points = ( 10 25 50 75 90 )

* ----------------------------------------------------------------------------
* Decision window and gain
* ----------------------------------------------------------------------------
tran 20p 96n
let dout = v(xdut.xcore.outp) - v(xdut.xcore.outn)
* a failed measure keeps the preset value, which the check below catches
set window_measures = ( t_start_1 t_fire_1 t_start_2 t_fire_2 t_latch_1 d_fire_1 d_fire_2 v_top v_bottom cm_fire ln_1 lp_1 di1_1 di2_1 )
foreach name $window_measures
  let $name = 1e99
end
meas tran t_start_1 when v(xdut.xcore.xfia_clk2)=$&half rise=2
meas tran t_fire_1  when v(xdut.xcore.xlatch_clkd)=$&half rise=2
meas tran t_start_2 when v(xdut.xcore.xfia_clk2)=$&half rise=3
meas tran t_fire_2  when v(xdut.xcore.xlatch_clkd)=$&half rise=3
meas tran t_latch_1 when v(xdut.xcore.xlatch_ln)=$&half fall=1 from=$&t_fire_1
meas tran d_fire_1  find dout at=$&t_fire_1
meas tran d_fire_2  find dout at=$&t_fire_2
meas tran v_top     find v(xdut.rt) at=$&t_fire_1
meas tran v_bottom  find v(xdut.rb) at=$&t_fire_1
meas tran cm_fire find v(xdut.xcore.outp) at=$&t_fire_1
let t_regen = (t_fire_1 + t_latch_1) / 2
meas tran ln_1  find v(xdut.xcore.xlatch_ln)  at=$&t_regen
meas tran lp_1  find v(xdut.xcore.xlatch_lp)  at=$&t_regen
meas tran di1_1 find v(xdut.xcore.xlatch_di1) at=$&t_regen
meas tran di2_1 find v(xdut.xcore.xlatch_di2) at=$&t_regen
foreach name $window_measures
  if $name >= 1e99
    echo "noise: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end
let window_ns = (t_fire_1 - t_start_1) * 1e9
let latch_window_ns = (t_latch_1 - t_fire_1) * 1e9
let fia_gain = (d_fire_1 - d_fire_2) / (2 * vd_v)
let droop_mv = (supply - (v_top - v_bottom)) * 1e3

* ----------------------------------------------------------------------------
* Hold points across the window
* ----------------------------------------------------------------------------
* Each measure has its own name per point, because a failed measure keeps
* the value of an earlier one. Both decisions are averaged, so the held
* outputs carry no signal.
set holds_rt = ( )
set holds_rb = ( )
set holds_out = ( )
foreach pct $hold_points
  let t_hold_1 = t_start_1 + $pct / 100 * (t_fire_1 - t_start_1)
  let t_hold_2 = t_start_2 + $pct / 100 * (t_fire_2 - t_start_2)
  * preset, so that a failed measure is caught below
  foreach name rt_1_$pct rb_1_$pct op_1_$pct on_1_$pct rt_2_$pct rb_2_$pct op_2_$pct on_2_$pct
    let $name = 1e99
  end
  meas tran rt_1_$pct find v(xdut.rt)         at=$&t_hold_1
  meas tran rb_1_$pct find v(xdut.rb)         at=$&t_hold_1
  meas tran op_1_$pct find v(xdut.xcore.outp) at=$&t_hold_1
  meas tran on_1_$pct find v(xdut.xcore.outn) at=$&t_hold_1
  meas tran rt_2_$pct find v(xdut.rt)         at=$&t_hold_2
  meas tran rb_2_$pct find v(xdut.rb)         at=$&t_hold_2
  meas tran op_2_$pct find v(xdut.xcore.outp) at=$&t_hold_2
  meas tran on_2_$pct find v(xdut.xcore.outn) at=$&t_hold_2
  if max(max(rt_1_$pct, rb_1_$pct), max(op_1_$pct, on_1_$pct)) >= 1e99
    echo "noise: a measure at the $pct % hold point of decision 1 failed"
    quit 1
  end
  if max(max(rt_2_$pct, rb_2_$pct), max(op_2_$pct, on_2_$pct)) >= 1e99
    echo "noise: a measure at the $pct % hold point of decision 2 failed"
    quit 1
  end
  let hold_rt = (rt_1_$pct + rt_2_$pct) / 2
  let hold_rb = (rb_1_$pct + rb_2_$pct) / 2
  let hold_out = (op_1_$pct + on_1_$pct + op_2_$pct + on_2_$pct) / 4
  let hold_ns = (t_hold_1 - t_start_1) * 1e9
  set holds_rt = ( $holds_rt "$&hold_rt" )
  set holds_rb = ( $holds_rb "$&hold_rb" )
  set holds_out = ( $holds_out "$&hold_out" )
  set hold_rt_$pct = "$&hold_rt"
  set hold_rb_$pct = "$&hold_rb"
  set hold_out_$pct = "$&hold_out"
  echo "hold_ns_$pct = $&hold_ns"
end
let hold_latch = cm_fire
let hold_ln = (ln_1 + lp_1) / 2
let hold_di = (di1_1 + di2_1) / 2
set window_ns = "$&window_ns"
set latch_window_ns = "$&latch_window_ns"
set fia_gain = "$&fia_gain"
set droop_mv = "$&droop_mv"
set hold_latch = "$&hold_latch"
set hold_ln = "$&hold_ln"
set hold_di = "$&hold_di"
destroy all
save all

* ----------------------------------------------------------------------------
* Node capacitance of the integration nodes at 100 MHz, mid-window
* ----------------------------------------------------------------------------
alter vh_rt dc = $hold_rt_50
alter vh_rb dc = $hold_rb_50
alter vh_op dc = $hold_out_50
alter vh_on dc = $hold_out_50
alter vlz_p dc = $hold_latch
alter vlz_n dc = $hold_latch
alter vh_ln dc = $hold_ln
alter vh_di dc = $hold_di
* clocks high for the held circuits, which sat in reset during the transient
alter vnz_ck dc = $&supply
alter lh_rt = 1e6
alter lh_rb = 1e6
alter lh_op = 1e6
alter lh_on = 1e6
alter lh_ln = 1e6
alter lh_lp = 1e6
alter lh_di1 = 1e6
alter lh_di2 = 1e6
alter lh_nln = 1e6
alter lh_nlp = 1e6
alter lh_ndi1 = 1e6
alter lh_ndi2 = 1e6
alter vlz_ck dc = $&supply
* KLU breaks .noise, so the sparse solver is used from here on
option sparse
alter vnz_p ac = 0
alter vlz_p ac = 0
alter iprobe_p ac = 1
ac lin 1 100meg 100meg
let c_outp_ff = 1e15 * imag(1 / v(xnz.xcore.outp)) / (2 * pi * 100e6)
set c_outp_ff = "$&c_outp_ff"
destroy all
alter iprobe_p ac = 0
alter iprobe_n ac = 1
ac lin 1 100meg 100meg
let c_outn_ff = 1e15 * imag(1 / v(xnz.xcore.outn)) / (2 * pi * 100e6)
set c_outn_ff = "$&c_outn_ff"
destroy all
alter iprobe_n ac = 0

* ----------------------------------------------------------------------------
* Input-referred densities
* ----------------------------------------------------------------------------
* the counter lives in the const plot, which destroy all keeps
alter vnz_p ac = 1
let point = 1
foreach pct $hold_points
  alter vh_rt dc = $holds_rt[$&point]
  alter vh_rb dc = $holds_rb[$&point]
  alter vh_op dc = $holds_out[$&point]
  alter vh_on dc = $holds_out[$&point]
  noise v(xnz.xcore.outp,xnz.xcore.outn) vnz_p dec 20 $&f_low 100g
  setplot noise1
  wrdata fia_noise_{$pct}.dat inoise_spectrum
  destroy all
  let point = point + 1
end
alter vnz_p ac = 0
alter vlz_p ac = 1
noise v(xlz.ln,xlz.lp) vlz_p dec 20 $&f_low 100g
setplot noise1
wrdata latch_noise.dat inoise_spectrum
destroy all

echo "window_ns = $window_ns"
echo "latch_window_ns = $latch_window_ns"
echo "fia_gain = $fia_gain"
echo "c_outp_ff = $c_outp_ff"
echo "c_outn_ff = $c_outn_ff"
echo "droop_mv = $droop_mv"
echo "f_low_hz = $&f_low"
.endc
.end
