* onager-bridge offset bench: comparator offset over input common mode
* ============================================================================
* offset.sp                comparator offset over input common mode
* ============================================================================
.include build/fia.spice
.include build/latch.spice
.include netlist/comparator.spice
.include netlist/comparator_wells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Supplies, inputs with the top plate's capacitance
* ----------------------------------------------------------------------------
.param c_plate = 2p
.param r_source = 1k

vdd vdd 0 {vdd}
vss vss 0 0

vip s_p 0 dc 0.9
vin s_n 0 dc 0.9
rp  s_p inp {r_source}
rn  s_n inn {r_source}
cp  inp 0 {c_plate}
cn  inn 0 {c_plate}

* ----------------------------------------------------------------------------
* Clock through a kit buffer; a short first decision sets up the reset
* state that the judged second one starts from
* ----------------------------------------------------------------------------
vck s_ck 0 pwl(0 0 0.2n 0 0.4n {vdd} 4.2n {vdd} 4.4n 0 10.2n 0 10.4n {vdd})
rck s_ck ck_m 1k
xck ck_m vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator, loaded by the logic's input cells
* ----------------------------------------------------------------------------
xdut inp inn clk qp qn vdd vss comparator_wells
xlp  qp vss vss vdd vdd qp_b sky130_fd_sc_hd__inv_1
xln  qn vss vss vdd vdd qn_b sky130_fd_sc_hd__inv_1

* tolerances for the idle phase: doc/failures/gear-idle-timestep.rst
.options method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12 gmin=1e-11
* KLU: the same offsets at every common-mode point on 8 samples at tt and 8
* at ss_cold as the default solver, in less time
.options klu
.save v(qp) v(qn)

.control
set span = 20
let offsets = vector(5)
let point = 0
let failed = 0

* Binary search of the differential input. The first point searches
* +-20 mV in ten steps; each later point searches +-0.625 mV around the
* offset of the point before in five steps, the same 0.04 mV resolution,
* and falls back to the full search if it ends at an edge of its window.
* A configuration that judges only the ends of the window sets offset_ends
* in its start-up file: 1.1 V then searches +-2.5 mV around 0.7 V in seven.
set points = ( 0.7 0.8 0.9 1.0 1.1 )
set near = 0.625
if $?offset_ends
  set points = ( 0.7 1.1 )
  set near = 2.5
end
set center = 0
foreach vcm $points
  set width = $near
  let steps = 5
  if $?offset_ends
    let steps = steps + 2
  end
  if point = 0
    set width = $span
    let steps = 10
    set center = 0
  end
  let found = 0
  while found = 0
    let low = $center - $width
    let high = $center + $width
    set low = "$&low"
    set high = "$&high"
    let count = 0
    while count < steps
      let count = count + 1
      let middle = ($low + $high) / 2
      set middle = "$&middle"
      let vp = $vcm + $middle * 0.5e-3
      let vn = $vcm - $middle * 0.5e-3
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 50p 16.2n 0 0.1n
      let decision = v(qp)[length(v(qp)) - 1] - v(qn)[length(v(qn)) - 1]
      if decision > 0
        set high = "$middle"
      else
        set low = "$middle"
      end
      destroy all
    end
    let result = ($low + $high) / 2
    let edge = $width - abs(result - $center)
    let found = 1
    if $width < $span
      if edge < 0.1
        let found = 0
        set width = $span
        let steps = 10
        set center = 0
      end
    end
  end
  let offsets[point] = result
  set center = "$&result"
  if abs(offsets[point]) > $span - 0.1
    echo "offset: search hit its range at $vcm V"
    let failed = failed + 1
  end
  let point = point + 1
end

if failed > 0
  echo "offset: $&failed checks failed"
  quit 1
end

let offset_0p7_mv = offsets[0]
let offset_1p1_mv = offsets[point - 1]
echo "offset_0p7_mv = $&offset_0p7_mv"
echo "offset_1p1_mv = $&offset_1p1_mv"
if $?offset_ends = 0
  let offset_0p8_mv = offsets[1]
  let offset_mv     = offsets[2]
  let offset_1p0_mv = offsets[3]
  let cm_shift_mv   = vecmax(offsets) - vecmin(offsets)
  echo "offset_0p8_mv = $&offset_0p8_mv"
  echo "offset_1p0_mv = $&offset_1p0_mv"
  echo "offset_mv = $&offset_mv"
  echo "cm_shift_mv = $&cm_shift_mv"
end
.endc
.end
