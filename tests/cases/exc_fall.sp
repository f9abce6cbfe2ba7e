* onager-bridge trial deck: excitation fall after a reset in mid-frame
* ============================================================================
* exc_fall.sp              plate dip and EXC residue at release
* ============================================================================
* Run as a bench deck of a trial configuration listing exc_switch and top_switch.
.include build/exc_switch.spice
.include build/top_switch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 {vdd}
vss vss 0 0
.subckt ctl_buf IN OUT VDD VSS
rsrc IN mid 1k
xbuf mid VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends ctl_buf
* plates grounded while EXC is high, then EXC_HI off and EXC_LO on
* (bench arms of +500 fF)
vhi s_hi 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vlo s_lo 0 pwl(0 0 1.01u 0 1.011u {vdd})
xh s_hi hi vdd vss ctl_buf
xl s_lo lo vdd vss ctl_buf
vr s_r 0 {vdd}
xr s_r rst vdd vss ctl_buf
xexc hi lo exc vdd vdd vss exc_switch
xtp rst top_p br_p vdd vdd vss top_switch
xtn rst top_n br_n vss vdd vss top_switch
ca_p exc top_p 1.5p
ca_n exc top_n 0.5p
cp_p top_p 0 0.5p
cp_n top_n 0 0.5p
cb_p br_p 0 0.5p
cb_n br_n 0 0.5p
.tran 1n 3u
.control
run
meas tran dip_p min v(top_p) from=1u to=3u
meas tran dip_n min v(top_n) from=1u to=3u
* residue 1.875 us after EXC_LO, when the plates would be released
meas tran exc_end find v(exc) at=2.885u
meas tran t90 when v(exc)=0.18 fall=1
.endc
.end
