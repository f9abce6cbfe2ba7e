* ============================================================================
* comparator_wells.spice   comparator with its well junctions
* ============================================================================
* Every bench and onager_analog instantiate this level. The n-well of the
* input PMOS pair sits on RT and loads the reservoir's top plate. Magic's
* extraction carries wells only as linear capacitance, four to six times
* below the kit's junction models, so the junction is added here as the
* kit's parasitic diode; inside the drawn cell it would fail LVS.

.subckt comparator_wells INP INN CLK QP QN VDD VSS
xcore INP INN CLK QP QN VDD VSS RT RB  comparator

* ----------------------------------------------------------------------------
* Well junction, drawn areas and perimeters (um2, um) of layout/comparator.tcl
* ----------------------------------------------------------------------------
* n-well of the input PMOS and the reservoir switches (RT), into the
* substrate; the kit's
* combined models carry no ps2nw, so the ps2dn junction stands in (area term
* 14 % low, sidewall 40 % high)
xnw  VSS RT   sky130_fd_pr__model__parasitic__diode_ps2dn  area=34.885 perim=39.40
.ends comparator_wells
