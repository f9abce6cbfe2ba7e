* onager-bridge drawn plate bench: top plate in reset and in integration
* ============================================================================
* dac_plate.sp             top plate of the drawn plates and comparator
* ============================================================================
.include build/top_switch.spice
.include build/dac_array.spice
.include build/dac_driver.spice
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include netlist/plate.spice

* The dac bench's held pair with only drawn cells: the electrode and the
* controls come from ideal sources, so that the plate's configuration judges
* the drawn cells alone.

* ----------------------------------------------------------------------------
* Supplies and bench sensor, bridge balanced
* ----------------------------------------------------------------------------
.param vexc_v = {vdd}
.param c_arm  = 1p
.param c_par  = 0.5p
.param vhold  = {0.48*vdd}
.param dvstep = 10m

vdd  vdd  0 {vdd}
vexc vexc 0 {vexc_v}
vss  vss  0 0
vel  exc  0 {vexc_v}

* ----------------------------------------------------------------------------
* Controls, 2 ns edges
* ----------------------------------------------------------------------------
* CODE = 512 throughout; reset released at 1 us; a decision on the grounded
* plates at 0.3 us sets the comparator's reset state, as cycle 15 of the
* frame does, and the comparator integrates from 2.6 us
vhi  c_hi  0 {vdd}
vlo  c_lo  0 0
vrst c_rst 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vck  c_ck  0 pwl(0 0 0.3u 0 0.302u {vdd} 0.5u {vdd} 0.502u 0 2.6u 0 2.602u {vdd})

* ----------------------------------------------------------------------------
* Plates and comparator
* ----------------------------------------------------------------------------
xplate_p top_p c_rst vexc c_hi c_lo c_lo c_lo c_lo c_lo c_lo c_lo c_lo c_lo
+ vexc vdd vss  plate
xplate_n top_n c_rst vss  c_lo c_hi c_hi c_hi c_hi c_hi c_hi c_hi c_hi c_hi
+ vexc vdd vss  plate
xcmp top_p top_n c_ck cmp_p cmp_n vdd vss  comparator_wells

carm_p exc top_p {c_arm}
carm_n exc top_n {c_arm}
cpar_p top_p 0 {c_par}
cpar_n top_n 0 {c_par}

* ----------------------------------------------------------------------------
* Meters
* ----------------------------------------------------------------------------
* plates follow the reset switch to VSS, then ramp to vhold and step by dvstep
* at 2 us in reset and back at 2.8 us during integration; 100 Ohm in series
* keeps the step solvable at ff_hot
rmp meter_p top_p 100
rmn meter_n top_n 100
vmp meter_p 0 pwl(0 0 1.1u 0 1.4u {vhold} 2u {vhold} 2.01u {vhold+dvstep} 2.8u {vhold+dvstep} 2.81u {vhold})
vmn meter_n 0 pwl(0 0 1.1u 0 1.4u {vhold} 2u {vhold} 2.01u {vhold+dvstep} 2.8u {vhold+dvstep} 2.81u {vhold})

* reservoir plates held at the rails, as at the start of a decision, where the
* input pair's gates load the plates most
vrt xcmp.rt 0 {vdd}
vrb xcmp.rb 0 0

.csparam dvstep = {dvstep}

* tolerances for the extracted comparator: doc/failures/gear-idle-timestep.rst
.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17 gmin=1e-11
* KLU, the faster solver on a netlist of this size
.options klu
.tran 1n 3.3u

.control
run
* a failed measure keeps the preset value, which the checks below catch
set measures = ( q_cp q_cn q_ip q_in l_cp l_cn l_ip l_in )
foreach name $measures
  let $name = 1e99
end
* each step's charge loses the leakage of its own settled tail
meas tran q_cp integ i(vmp) from=1.95u to=2.5u
meas tran q_cn integ i(vmn) from=1.95u to=2.5u
meas tran l_cp integ i(vmp) from=2.3u to=2.5u
meas tran l_cn integ i(vmn) from=2.3u to=2.5u
meas tran q_ip integ i(vmp) from=2.75u to=3.3u
meas tran q_in integ i(vmn) from=2.75u to=3.3u
meas tran l_ip integ i(vmp) from=3.1u to=3.3u
meas tran l_in integ i(vmn) from=3.1u to=3.3u
let failed = 0
foreach name $measures
  if $name >= 1e99
    echo "dac_plate: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  echo "dac_plate: $&failed measures failed"
  quit 1
end
let ctop_reset_p_pf = abs(q_cp - l_cp * 550 / 200) / dvstep * 1e12
let ctop_reset_n_pf = abs(q_cn - l_cn * 550 / 200) / dvstep * 1e12
let ctop_int_p_pf = abs(q_ip - l_ip * 550 / 200) / dvstep * 1e12
let ctop_int_n_pf = abs(q_in - l_in * 550 / 200) / dvstep * 1e12
let ctop_reset_pf = max(ctop_reset_p_pf, ctop_reset_n_pf)
let ctop_int_pf = max(ctop_int_p_pf, ctop_int_n_pf)
let ctop_pf = max(ctop_reset_pf, ctop_int_pf)
echo "ctop_reset_p_pf = $&ctop_reset_p_pf"
echo "ctop_reset_n_pf = $&ctop_reset_n_pf"
echo "ctop_int_p_pf = $&ctop_int_p_pf"
echo "ctop_int_n_pf = $&ctop_int_n_pf"
echo "ctop_reset_pf = $&ctop_reset_pf"
echo "ctop_int_pf = $&ctop_int_pf"
echo "ctop_pf = $&ctop_pf"
.endc
.end
