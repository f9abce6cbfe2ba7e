* ============================================================================
* comparator.spice         floating inverter amplifier and latch
* ============================================================================
* The drawn core. RT and RB, the reservoir plates, are ports so that the
* level above can hang the well junctions on them.

.subckt comparator INP INN CLK QP QN VDD VSS RT RB
xfia   INP INN CLK OUTP OUTN VDD VSS RT RB   fia
xlatch OUTP OUTN CLK QP QN VDD VSS           latch

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* input routes from the plate edge to the common-centroid pair
cw_inp  INP  VSS  3f
cw_inn  INN  VSS  3f
* integration nodes, FIA drains to latch gates
cw_outp OUTP VSS  2f
cw_outn OUTN VSS  2f
cw_clk  CLK  VSS  3f
cw_qp   QP   VSS  1f
cw_qn   QN   VSS  1f
.ends comparator
