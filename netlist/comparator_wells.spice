* ============================================================================
* comparator_wells.spice   comparator with its well junctions
* ============================================================================
* Every bench and onager_analog instantiate this level. The floating wells of
* the input pair load the reservoir plates, so they are carried here as the
* kit's parasitic diodes; inside the drawn cell they would fail LVS.

.subckt comparator_wells INP INN CLK QP QN VDD VSS
xcore INP INN CLK QP QN VDD VSS RT RB  comparator

* ----------------------------------------------------------------------------
* Well junctions at the planned areas (um2, um)
* ----------------------------------------------------------------------------
* isolated p-well of the input NMOS (RB) into its deep n-well, tied to VDD
xpw  RB  VDD  sky130_fd_pr__model__parasitic__diode_pw2dn  area=48  perim=28
* deep n-well into the substrate
xdn  VSS VDD  sky130_fd_pr__model__parasitic__diode_ps2dn  area=99  perim=40
* n-well of the input PMOS (RT) into the substrate; the kit's combined models
* carry no ps2nw, so the ps2dn junction stands in (area term 14 % low,
* sidewall 40 % high)
xnw  VSS RT   sky130_fd_pr__model__parasitic__diode_ps2dn  area=35  perim=24

* ----------------------------------------------------------------------------
* Reservoir plate
* ----------------------------------------------------------------------------
* metal-3 plate of C_RES (RB) to the layers below, estimated until the
* layout replaces it
cplate RB VSS 18f
.ends comparator_wells
