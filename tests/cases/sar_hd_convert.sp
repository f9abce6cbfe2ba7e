* onager-bridge test deck: one transistor conversion of the synthesised logic
* ============================================================================
* sar_hd_convert.sp        kit-cell conversion of a fixed input
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include netlist/sar_logic_hd.spice

.param vdd    = 1.8
.param target = 613.5
.temp 27

vdd  vdd 0 {vdd}
vss  vss 0 0

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
* rising edges at 312.5 ns + k * 625 ns, reset released at 1 us
vclk  clk   0 pulse(0 {vdd} 312.5n 1n 1n 311.5n 625n)
vrst  rst_n 0 pwl(0 0 1u 0 1.002u {vdd})

* ----------------------------------------------------------------------------
* Logic under test
* ----------------------------------------------------------------------------
xsar clk rst_n cmp rst_top exc_hi exc_lo comp_clk
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ n9 n8 n7 n6 n5 n4 n3 n2 n1 n0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done
+ vdd vss sar_logic_hd

* ----------------------------------------------------------------------------
* Comparator stand-in
* ----------------------------------------------------------------------------
* High while the buffered code is at or below the target, which is the keep
* rule of a bit. Its output goes through 10 kOhm and 50 fF for a real edge.
bcode code 0 v = (v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32
+ + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / {vdd}
bcmp  cmp_src 0 v = {vdd} * u({target} - v(code))
rcmp  cmp_src cmp 10k
ccmp  cmp 0 50f

* KLU, the faster solver on the logic's transistors
.options klu

.control
set num_threads=1
save clk rst_top exc_hi exc_lo comp_clk done c9 n9 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 20n 12.5u
* DOUT of the first conversion, settled well after its cycle 12 edge
meas tran v9 find v(d9) at=12.2u
meas tran v8 find v(d8) at=12.2u
meas tran v7 find v(d7) at=12.2u
meas tran v6 find v(d6) at=12.2u
meas tran v5 find v(d5) at=12.2u
meas tran v4 find v(d4) at=12.2u
meas tran v3 find v(d3) at=12.2u
meas tran v2 find v(d2) at=12.2u
meas tran v1 find v(d1) at=12.2u
meas tran v0 find v(d0) at=12.2u
meas tran done_hi find v(done) at=11.9u
let dout_code = (v9*512 + v8*256 + v7*128 + v6*64 + v5*32 + v4*16 + v3*8 + v2*4 + v1*2 + v0) / 1.8
echo "dout_code = $&dout_code"
echo "done_v = $&done_hi"
.endc
.end
