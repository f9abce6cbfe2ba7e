* ============================================================================
* comparator_wells.spice   comparator with its well junctions
* ============================================================================
* Every bench and onager_analog instantiate this level. The floating wells of
* the input pair load the reservoir plates. Magic's extraction carries wells
* only as linear capacitance, four to six times below the kit's junction
* models, so the junctions are added here as the kit's parasitic diodes;
* inside the drawn cell they would fail LVS.

.subckt comparator_wells INP INN CLK QP QN VDD VSS
xcore INP INN CLK QP QN VDD VSS RT RB  comparator

* ----------------------------------------------------------------------------
* Well junctions, drawn areas and perimeters (um2, um) of layout/comparator.tcl
* ----------------------------------------------------------------------------
* isolated p-well of the input NMOS (RB), 10.2 x 4.7, into its deep n-well on VDD
xpw  RB  VDD  sky130_fd_pr__model__parasitic__diode_pw2dn  area=47.94  perim=29.8
* deep n-well, 12.3 x 6.8, into the substrate
xdn  VSS VDD  sky130_fd_pr__model__parasitic__diode_ps2dn  area=83.64  perim=38.2
* n-well of the input PMOS (RT), 14.9 x 3.05, into the substrate; the kit's
* combined models carry no ps2nw, so the ps2dn junction stands in (area term
* 14 % low, sidewall 40 % high)
xnw  VSS RT   sky130_fd_pr__model__parasitic__diode_ps2dn  area=45.45  perim=35.9
.ends comparator_wells
