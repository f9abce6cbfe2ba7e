Decision time at ss, 125 C, 1.62 V
==================================

The decision_time row reads "at most 4 ns at 1 mV differential, extracted,
worst corner", and the converter runs from 1.62 V to 1.98 V and -40 C to
125 C. At ss, 1.62 V, 125 C with high MIM (the crossing ss_hot_lv) the
extracted comparator took 4.018 ns at 1.1 V of common mode, 18 ps over.

Time step
---------

The decision bench ran ``.tran 0.5n 3.75u`` with no maximum step, and its
0.5 ns steps gave 3.982 ns there, under the limit. It now puts a PWL
corner every 40 ps from 0.2 ns before each rising clock edge to 6 ns after
it, which ngspice must land on, so the steps there stay near 20 ps:

=====================================  ==========  ==============
Steps (extracted, before the fix)      ss_hot_lv   ss_cold_mimlow
=====================================  ==========  ==============
0.5 ns everywhere (the old deck)       3.982 ns    4.046 ns
corners every 40 ps, 0.5 ns elsewhere  4.018 ns    4.086 ns
corners every 20 ps, 0.25 ns elsewhere 4.019 ns    .
20 ps everywhere                       4.018 ns    .
=====================================  ==========  ==============

ss_hot_lv became a row of signoff/crossings.toml with the decision bench,
beside ss_cold_mimlow, and missed.

Cause
-----

At ss_hot_lv the latch fires 3.04 ns after the clock: the replica
reservoir droops through MR2 at slow, hot transistors and 1.62 V. From
the firing to the output that rises (1.1 V, negative input) the
extracted comparator took:

=============================  =========
Step                           Time
=============================  =========
CLKD to LP at half the supply  0.53 ns
LP to BP (first buffer)        0.23 ns
BP to SP (second buffer)       0.09 ns
SP to QN (SR latch)            0.13 ns
=============================  =========

The window sets the FIA's gain, and the replica makes it long where the
FIA's own current is low, so the window is what the FIA needs at that
corner. The output path behind the latch, 0.98 ns of the time, had been
sized for equal loads on LN and LP (doc/failures/latch-sr-hysteresis.rst),
not for speed.

Attempts
--------

Each was first run with the widths changed in the extracted netlist of
the drawn comparator: the decision bench at tt, ss_cold, ff_hot, ss_hot_lv
and ss_cold_mimlow (attempt 3 also at ff_hot_lv, ff_cold_lv and
ss_cold_hv), the offset bench on 16 samples at ss_cold, and for attempts 2
and 3 the kickback bench at the two crossings where the kick misses.

1. Shorter window, MR2 at 0.5 um instead of 0.42 um: 3.63 ns at
   ss_hot_lv, 3.82 ns at ss_cold_mimlow, but the worst offset shift of the
   16 samples at ss_cold rose from 1.86 mV to 2.03 mV and the offset sigma
   at 0.7 V by 1.5 %. Left out.
2. Latch tail M0 at 4 um instead of 2 um: 3.92 ns and 3.97 ns, but the
   worst offset shift at ss_cold rose to 1.93 mV and the sigma at 0.7 V by
   1.6 %; the faster latch leaves the FIA less gain at its decision. Left
   out.
3. The output path: the first buffer's PMOS 2.52 um (was 1.68 um), the
   second buffer's NMOS 2.52 um (was 1.26 um) and the SR latch's set PMOS
   MS1 and MS5 2.52 um (were 1.26 um): 3.92 ns and 3.98 ns, offsets of the
   16 samples unchanged but one step of 0.04 mV on one sample, the kick at
   ff, 125 C, 1.62 V and at ss, -40 C, 1.62 V with low MIM 0.2521 LSB and
   0.2518 LSB (0.2528 and 0.2534 LSB before). Kept.

A first buffer of 2.52 um over 0.63 um gained 10 ps more but let the
losing latch node's buffer rise to 0.77 V at ff_hot before the latch
settled (0.41 V before, 0.67 V with 0.84 um); with 0.84 um the second
buffer's output dipped by under 0.1 V.

Fix
---

The sizes of attempt 3 are drawn in place (layout/comparator.tcl): the
taller NAND PMOS on the QP side rises out of the row's n-well, and a
bridge joins its well to that of MT3P beside it. DRC and LVS are clean and
the area is unchanged. The extracted decision bench gives 2.400 ns at tt,
3.522 ns at ss_cold, 2.031 ns at ff_hot, 3.922 ns at ss_hot_lv and
3.986 ns at ss_cold_mimlow (``signoff sim`` of the decision bench on the
commit "Latch output path sized for speed..."); the firing time is
unchanged at every corner. The output that falls follows the one that
rises by about 0.14 ns.
