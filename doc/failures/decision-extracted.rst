Decision time of the extracted comparator
=========================================

The decision_time row (4 ns) is judged on the extracted comparator; the
plan's target on the schematic is 3.2 ns. Figures below are from the decision
bench (``signoff sim signoff/onager.toml decision --corner X``, crossings
through signoff/crossings.toml) on the drawn comparator of
layout/comparator.tcl, run on 2026-12-25, unless they say schematic.

First extraction
----------------

With the low-threshold input NMOS at W = 10 um and C2/C3 at 5.2 x 5.2 um,
the extracted comparator took 2.67 ns at tt and 5.52 ns at ss_cold, against
2.95 ns at ss_cold on the schematic (1.97 ns at tt with the 8 um pair). The firing clock came 0.3 ns later
(2.55 ns at ss_cold), but most of the loss was regeneration at 1.1 V input
common mode, about 3 ns. A rerun of the ss_cold deck with the integration
nodes probed at the latch's firing gave:

=====================  ==========  ==========
OUTP at the firing     0.7 V       1.1 V
=====================  ==========  ==========
schematic              1.14 V      0.80 V
extracted              1.10 V      0.70 V
=====================  ==========  ==========

Cause
-----

The extraction puts 17.9 fF of wiring on each integration node, against the
2 fF that the schematic estimated: 4.1 fF to VSS, 3.7 fF to the other
output (the drain columns run side by side), 3.1 fF to CLK2 and the rest to
the supplies and inner nets. The output trunks run 25 um from the abutment
down to the kick capacitors below the NMOS row. The extra node capacitance
lowers the kick that C2 gives, and at 1.1 V input common mode the nodes
already sit lowest, because the NMOS current leads while the reservoir
floats up. At -40 C the latch's low-threshold input pair is then barely on.

Fix and trials
--------------

==========================================  ========  ========  ==============  =========
Change                                      tt        ss_cold   ss_cold_mimlow  ss_hot_lv
==========================================  ========  ========  ==============  =========
C2/C3 5.2 x 7.4 um (kick ratio restored)    2.33 ns   3.34 ns   3.96 ns         3.77 ns
and replica MR2 low-threshold               2.24 ns   3.26 ns   3.93 ns         3.68 ns
C2/C3 5.2 x 7.4 um, input NMOS W = 8 um     .         3.28 ns   3.54 ns         .
==========================================  ========  ========  ==============  =========

The low-threshold replica MR2 shortened the window by only 0.09 ns at
ss_cold, because the replica's droop is not the larger part of the firing
time there, and on the schematic it raised the worst offset shift at ff_hot
from 1.64 mV to 2.19 mV. It was reverted. The larger kick capacitor also
costs offset over common mode: on the schematic, with the drawn wells, the
worst shift at ff_hot went from 1.64 mV to 2.62 mV (doc/failures/
fia-cm-shift-ss-cold.rst). The decision row is a binding row on the extracted
layout, so C2/C3 stay at 5.2 x 7.4 um. A shorter route from the drains to
the kick capacitors would let them shrink again; the layout keeps them below
the NMOS row, where they are out of the input pair's way.

The figures of the final comparator at every corner are in the README, and
at the crossings in doc/crossings.rst.

Revised input stage
-------------------

With the input stage of doc/failures/fia-input-stage-reset-kick.rst the
integration nodes get their level from the kick in reset, and the FIA's
gain fell from 8.7 to 6.9 at tt, so a latch node that one switching net
couples into alone became an offset that the decision bench saw: the
latch's tail beside the LN track and the done detector's BN route under
the LP track. Both were moved, and the extracted decision time is 2.46 ns
at tt, 3.61 ns at ss_cold and 2.08 ns at ff_hot, with 4.06 ns at the slow
low-MIM crossing (limit 4 ns; signoff/pending).
