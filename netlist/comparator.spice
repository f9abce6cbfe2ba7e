* ============================================================================
* comparator.spice         floating inverter amplifier and latch
* ============================================================================
* The drawn core, and the schematic that its LVS matches. RT and RB, the
* reservoir plates, are ports so that the level above can hang the well
* junctions on them. DONEB, from the latch, stops the FIA once it has
* decided. Wire loads come from the extraction, so there are none
* here; the routes outside the core are estimated in onager_analog.

.subckt comparator INP INN CLK QP QN VDD VSS RT RB
xfia   INP INN CLK OUTP OUTN VDD VSS RT RB DONEB  fia
xlatch OUTP OUTN CLK QP QN VDD VSS DONEB          latch
.ends comparator
