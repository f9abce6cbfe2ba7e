* ============================================================================
* plate.spice              one side's DAC plate, switch and drivers
* ============================================================================
* The drawn plate, and the schematic that its LVS matches. BREF is VEXC on
* the P side and VSS on the N side. The units' bottom plates (B9 to B0) and
* BRIDGE stay inside; benches probe them as xplate_p.b9 and so on.

.subckt plate TOP RST BREF CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 VEXC VDD VSS
xdac  TOP BRIDGE B9 B8 B7 B6 B5 B4 B3 B2 B1 B0  dac_array
xrst  RST TOP BRIDGE BREF VDD VSS                top_switch

* ----------------------------------------------------------------------------
* Bottom-plate drivers, swinging between VSS and VEXC
* ----------------------------------------------------------------------------
xdrv9 CODE9 B9 VEXC VSS  dac_driver
xdrv8 CODE8 B8 VEXC VSS  dac_driver
xdrv7 CODE7 B7 VEXC VSS  dac_driver
xdrv6 CODE6 B6 VEXC VSS  dac_driver
xdrv5 CODE5 B5 VEXC VSS  dac_driver
xdrv4 CODE4 B4 VEXC VSS  dac_driver
xdrv3 CODE3 B3 VEXC VSS  dac_driver
xdrv2 CODE2 B2 VEXC VSS  dac_driver
xdrv1 CODE1 B1 VEXC VSS  dac_driver
xdrv0 CODE0 B0 VEXC VSS  dac_driver

* The drawn array's 62 dummy units have both plates on VSS; LVS leaves such
* shorted devices out, so they are not listed here.
.ends plate
