Output common mode swung against the input common mode
======================================================

With about 34 fF on each integration node the output common mode at latch
time moved from 1.31 V to 0.98 V as the input common mode went from 0.7 V to
1.1 V at tt. The reservoir floats with the input, and the charge for the
float of its plate parasitics is taken from the integration nodes. At 0.7 V
the PMOS of each inverter was squeezed into its linear region and the gain at
latch time fell from 11 to 3. A smaller gain passes more of the latch offset
to the input, so the offset then depends on common mode.

The integration nodes now carry about 64 fF (a 32 fF kick capacitor, a
12.5 fF capacitor to VSS and the node parasitics), and the kick ratio puts
the nodes near 0.95 V at tt. The swing over the common-mode window is about
0.15 V and the gain no longer collapses at either end.
