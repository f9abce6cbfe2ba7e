* ============================================================================
* onager_analog.spice      analog core of onager-bridge
* ============================================================================
* Wire loads outside the drawn comparator are estimates.

.subckt onager_analog VDD VEXC VSS EXC TOP_P TOP_N RST_TOP EXC_HI EXC_LO COMP_CLK
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CODE_N9 CODE_N8 CODE_N7 CODE_N6 CODE_N5 CODE_N4 CODE_N3 CODE_N2 CODE_N1 CODE_N0
+ CMP_P CMP_N

* ----------------------------------------------------------------------------
* Excitation and plate reset
* ----------------------------------------------------------------------------
xexc   EXC_HI EXC_LO EXC VEXC VDD VSS              exc_switch
* P bridge resets to VEXC, where its LSB plates sit at CODE = 512
xrst_p RST_TOP TOP_P BRIDGE_P VEXC VDD VSS         top_switch
xrst_n RST_TOP TOP_N BRIDGE_N VSS  VDD VSS         top_switch

* ----------------------------------------------------------------------------
* DAC arrays and drivers
* ----------------------------------------------------------------------------
* P side takes CODE, so its plates sit at VEXC*~CODE; N side takes CODE_N
xdac_p TOP_P BRIDGE_P BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0  dac_array
xdac_n TOP_N BRIDGE_N BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0  dac_array

xdrv_p9  CODE9  BP9  VEXC VSS  dac_driver
xdrv_p8  CODE8  BP8  VEXC VSS  dac_driver
xdrv_p7  CODE7  BP7  VEXC VSS  dac_driver
xdrv_p6  CODE6  BP6  VEXC VSS  dac_driver
xdrv_p5  CODE5  BP5  VEXC VSS  dac_driver
xdrv_p4  CODE4  BP4  VEXC VSS  dac_driver
xdrv_p3  CODE3  BP3  VEXC VSS  dac_driver
xdrv_p2  CODE2  BP2  VEXC VSS  dac_driver
xdrv_p1  CODE1  BP1  VEXC VSS  dac_driver
xdrv_p0  CODE0  BP0  VEXC VSS  dac_driver
xdrv_n9  CODE_N9  BN9  VEXC VSS  dac_driver
xdrv_n8  CODE_N8  BN8  VEXC VSS  dac_driver
xdrv_n7  CODE_N7  BN7  VEXC VSS  dac_driver
xdrv_n6  CODE_N6  BN6  VEXC VSS  dac_driver
xdrv_n5  CODE_N5  BN5  VEXC VSS  dac_driver
xdrv_n4  CODE_N4  BN4  VEXC VSS  dac_driver
xdrv_n3  CODE_N3  BN3  VEXC VSS  dac_driver
xdrv_n2  CODE_N2  BN2  VEXC VSS  dac_driver
xdrv_n1  CODE_N1  BN1  VEXC VSS  dac_driver
xdrv_n0  CODE_N0  BN0  VEXC VSS  dac_driver

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
xcmp   TOP_P TOP_N COMP_CLK CMP_P CMP_N VDD VSS    comparator_wells

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* plate and bridge routes over the array, kept short and shielded
cw_top_p    TOP_P    VSS  8f
cw_top_n    TOP_N    VSS  8f
* plate edge to the comparator's input pair
cw_in_p     TOP_P    VSS  3f
cw_in_n     TOP_N    VSS  3f
cw_bridge_p BRIDGE_P VSS  2f
cw_bridge_n BRIDGE_N VSS  2f
cw_exc      EXC      VSS  10f
cw_clk      COMP_CLK VSS  5f
cw_cmp_p    CMP_P    VSS  3f
cw_cmp_n    CMP_N    VSS  3f

* bottom-plate routes, 0.5 fF a unit plus the driver stub
cw_bp9  BP9  VSS  9f
cw_bp8  BP8  VSS  5f
cw_bp7  BP7  VSS  3f
cw_bp6  BP6  VSS  2f
cw_bp5  BP5  VSS  1.5f
cw_bp4  BP4  VSS  9f
cw_bp3  BP3  VSS  5f
cw_bp2  BP2  VSS  3f
cw_bp1  BP1  VSS  2f
cw_bp0  BP0  VSS  1.5f
cw_bn9  BN9  VSS  9f
cw_bn8  BN8  VSS  5f
cw_bn7  BN7  VSS  3f
cw_bn6  BN6  VSS  2f
cw_bn5  BN5  VSS  1.5f
cw_bn4  BN4  VSS  9f
cw_bn3  BN3  VSS  5f
cw_bn2  BN2  VSS  3f
cw_bn1  BN1  VSS  2f
cw_bn0  BN0  VSS  1.5f
.ends onager_analog
