The drawn plate: TOP's wiring and the bridge unit
=================================================

The plate (layout/plate.tcl) holds one side's 62 DAC units, the bridge
unit and 62 dummies in a ring, with the top switch above the array and the
ten drivers below it. Figures below are from ``signoff extract
signoff/dac.toml plate`` and from ``signoff sim`` of the dac, model and
plate_kit benches on the drawn plate and the drawn comparator, run on
2026-12-26. The plate_kit bench reruns the dac deck on the extraction
without Magic's term between each MIM's two plates (tool-mim-overlap in
signoff/pending), so its figures rest on the kit's MIM model.

1. First drawing
----------------

The first drawing passed DRC and LVS, but TOP carried 25.5 fF to fixed
nodes (24.7 fF to VSS), against the 8 fF that the schematic's wire load had
assumed, and BRIDGE 10.8 fF against 2.5 fF. Most of TOP's share came from
the MSB bottom-plate lines run over the dummy ring to a bus above it
(about 12 fF) and a line over the ring's right-hand column (2.8 fF), which
had been added to even out each unit's coupling from its top plate to its
own bottom-plate route. With it the plate measured:

==============================  ===============  ===============
Figure                          extraction       kit's MIM model
==============================  ===============  ===============
top_plate at ss_cold            2.2227 pF        2.2018 pF
step at tt                      1.0090 fF        0.9791 fF
==============================  ===============  ===============

Both exceed their rows (2.2 pF and 1 fF). The LSB bank's coupling per unit
spread by 12.5 % between bits and the MSB bank's by 2.1 %.

2. Revised routing
------------------

Each column now has a metal-4 TOP line over its own units only, the lines
of a bank join in the row gap under the bridge row, and TOP and BRIDGE
cross the ring once each, between dummies. The bus is offset towards the
bridge row so that a unit in the first row and its image in the third see
on average what a unit in the middle row sees, which keeps each bit's
coupling binary (0.37 % spread in each bank). The bottom-plate buses run
under the ring, and the generator's metal-4 column on each unit's
bottom-plate tab is erased (it coupled 0.16 fF a unit to TOP). TOP then
carries 8.7 fF to fixed nodes and BRIDGE 7.7 fF:

==============================  ===============  ===============
Figure                          extraction       kit's MIM model
==============================  ===============  ===============
top_plate at ss_cold            2.2049 pF        2.1851 pF
step at tt                      1.0152 fF        0.9868 fF
==============================  ===============  ===============

On the kit's model both rows hold. The extraction carries Magic's term,
0.615 fF a unit on the drawn array, so it still misses both.

3. Bridge unit
--------------

The bridge unit had been grown 0.5 % over the unit for 2.5 fF on BRIDGE.
On the revised plate with the kit's model, the LSB bank and one LSB weighed
0.9911 of bit 5, about 0.3 LSB of DNL where bit 5 changes. At 2.73 um
square it weighs 0.9978 (0.07 LSB). A 2.74 x 2.735 um bridge unit gave
1.0045, because the array's pitch follows the larger of the unit and the
bridge unit, so it also moved every unit's wiring; 2.73 um is kept.
