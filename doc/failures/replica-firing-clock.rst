Firing clock of the latch
=========================

Failing case
------------

The first cut fired the latch from six L = 0.8 um inverters after the clock.
Their delay ran from 1.6 ns at ff_hot to 2.7 ns at ss_cold and held most of
the decision time (2.83 ns of 3.57 ns at ss_cold), and the integration nodes'
common mode, which an FIA holds still, could not stand in as a trigger. Once
the well junctions were carried in comparator_wells, the first cut's decision
time at ss_cold rose from 3.57 ns to 4.41 ns (decision bench, schematic,
2026-12-25), over the 4 ns limit, because the junctions load the reservoir
plates and slow the float of the pair.

Fix
---

The window now ends when a small replica reservoir RTR has drooped through a
scaled copy of the FIA input NMOS (0.42 um by 0.5 um at full gate drive), and
a strong last stage (PMOS 4 um, NMOS 2 um) drives CLKD. The decision bench
prints the firing time (clock to CLKD) at 0.7 V and 1.1 V: 1.66 ns and
1.66 ns at tt.

Replica capacitor of the wrong kind
-----------------------------------

With the replica capacitor as a MIM square of 7.5 um (about 0.12 pF, the same
as the gate-oxide capacitor kept), the decision bench gave 2.07 ns at tt,
3.24 ns at ss_cold, 1.65 ns at ff_hot, 3.71 ns at ss, 125 C, 1.62 V with the
high MIM corner, 3.00 ns at ss, -40 C, 1.62 V with the low MIM corner and
2.02 ns at ff, 125 C, 1.98 V with the high MIM corner (schematic,
2026-12-25). The MIM replica stretches the window at the high MIM corner,
where the FIA's own gain does not need it, and the slow hot crossing passes
the plan's 3.2 ns. The replica is therefore an NMOS gate-oxide capacitor
(W = 4.6 um, L = 3 um), which gives 1.94 ns, 2.72 ns, 1.72 ns, 3.11 ns,
2.97 ns and 1.71 ns at the same six cases.
