* ============================================================================
* onager_analog.spice      analog core of onager-bridge
* ============================================================================
* Wire loads between the drawn plates, the comparator and the excitation
* switch are estimates; those inside the plates come from their extraction.

.subckt onager_analog VDD VEXC VSS EXC TOP_P TOP_N RST_TOP EXC_HI EXC_LO COMP_CLK
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ CODE_N9 CODE_N8 CODE_N7 CODE_N6 CODE_N5 CODE_N4 CODE_N3 CODE_N2 CODE_N1 CODE_N0
+ CMP_P CMP_N

* ----------------------------------------------------------------------------
* Excitation
* ----------------------------------------------------------------------------
xexc   EXC_HI EXC_LO EXC VEXC VDD VSS              exc_switch

* ----------------------------------------------------------------------------
* Plates: DAC array, reset switch and drivers
* ----------------------------------------------------------------------------
* P plate takes CODE and its bridge resets to VEXC, where its LSB plates sit
* at CODE = 512; N plate takes CODE_N and resets to VSS
xplate_p TOP_P RST_TOP VEXC CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 VEXC VDD VSS  plate
xplate_n TOP_N RST_TOP VSS CODE_N9 CODE_N8 CODE_N7 CODE_N6 CODE_N5 CODE_N4
+ CODE_N3 CODE_N2 CODE_N1 CODE_N0 VEXC VDD VSS  plate

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------
xcmp   TOP_P TOP_N COMP_CLK CMP_P CMP_N VDD VSS    comparator_wells

* ----------------------------------------------------------------------------
* Estimated wire loads between the drawn cells
* ----------------------------------------------------------------------------
* plate edge to the comparator's input pair
cw_in_p     TOP_P    VSS  3f
cw_in_n     TOP_N    VSS  3f
cw_exc      EXC      VSS  10f
cw_clk      COMP_CLK VSS  5f
cw_cmp_p    CMP_P    VSS  3f
cw_cmp_n    CMP_N    VSS  3f
.ends onager_analog
