Comparator memory across the reset
==================================

Codes just past a major transition came out 3 to 5 LSB off. In each case
the trial after a large decision went the way of that decision although
its residue, a few LSB, had the other sign, and every later bit then went
the other way (255 for 258, 768 for 765).

Cause
-----

The FIA resets its integration nodes OUTP and OUTN with a 1.5 ns pulse to
VSS and then lifts both through the kick capacitors. For the rest of the
reset the two nodes float. The common sources SP and SN float as well and
still hold the charge of the decision, and they drain it into OUTP and OUTN
through the input pair, whose gates carry the plates. The DAC steps on the
clock edge that starts the reset, so the plates still sit at the last
residue, a few hundred millivolts, while the nodes drain, and the two
nodes end up apart by an amount set by that input. Nothing joins them
again before the next decision.

The extracted comparator alone at tt, 0.86 V of common mode, inputs from
2 kOhm with 2.1 pF, first decision on ±250 mV held 100 ns into the reset
and then returned to zero (a scratch deck, not kept): OUTP − OUTN was
±168 mV 20 ns into the reset and still ±171 mV 5 ns before the next
decision, and the next decision's trip point moved by 25 mV toward the last
input. At ss_cold the search range of ±30 mV did not hold the trip point,
and at ff_hot it moved by −2.4 mV and +1.4 mV. One LSB is about 0.9 mV.

Why the benches passed
----------------------

The convert bench's five imbalances never put a residue of a few LSB of the
other sign right after a large decision, the model decides on its present
input alone, the offset bench resets for 6 ns after decisions on inputs of
a millivolt or less, and the decision bench alternates ±1 mV. The convert
bench now runs a second transient on the mid-bins of codes 258, 765, 130
and 893, each a residue of 2.5 LSB after a decision of the other sign by a
quarter or half of the range (row conversion_major). Before the fix, with
642 and 381 as well, it missed by 3 LSB at tt (258) and at ss_cold (258,
765, 130 and 642), and coded all six at ff_hot. 642 and 381 were dropped
to keep CI within its compute, since 130 and 893 try the same pair of
decisions under the other value of bit 9.

Time step
---------

With the convert bench's earlier step (1 ns, at most 2 ns) a residue of a
few millivolts could be decided wrongly. Both transients now take 0.1 ns
steps for 2 ns after each rising clock edge and 5 ns after each falling
one, from a PWL source whose corners ngspice must land on, and at most
5 ns elsewhere. On four frames at tt (codes 258, 765, 130 and 893 with the
equaliser), halving the fine step moved the plates' difference at each
trial by under 10 uV, windows of 4 ns and 6 ns by under 20 uV, and 2 ns in
place of 5 ns elsewhere by under 20 uV; the codes did not move.

Fix
---

A minimum PMOS (MEQ, W = 0.42 um, L = 0.15 um, gate on CLK, body on VDD)
joins OUTP and OUTN for the whole reset. The nodes sit near 1.2 V after the
kick, where an NMOS would hardly conduct. The PMOS opens on CLK itself,
before the gates that start integration, and its channel charge splits
evenly between the two nodes. In the layout it sits on the axis between
the output straps, under the CLK strap, in a small n-well of its own. Each
output carries 0.47 fF more, and the difference between them did not move
(20.584 fF and 20.499 fF).

With the same scratch deck (ngspice in its hsa compatibility mode, as
signoff runs it), the difference 5 ns before the next decision
is under 1 uV after ±250 mV, and the trip point lies at −0.450 mV after
either sign against −0.443 mV after a decision on 0 V at tt; at ss_cold and
ff_hot the two signs give the same trip point to within the search's
resolution, so the model, which decides on its present input alone, needs
no term for it. The conversion_major row codes its codes at tt, ss_cold
and ff_hot, and within 1 LSB at the six crossings (doc/crossings.rst).

Cost in offset shift
--------------------

The equaliser makes the offset shift over common mode (offset_cm) worse.
The sign-off run's offset decks at ss_cold (30 samples) were rerun with the
extraction from before the fix, which gave back the earlier sign-off
figures (worst shift 1.78 mV on sample 30, sigma 3.72 mV at 0.7 V), and
with the present extraction, its equaliser moved to the end of the netlist
so that every other device keeps its mismatch draw: the worst shift went to
2.19 mV (sample 30, two of 30 over 1.5 mV in both), the mean shift from
0.61 mV to 0.70 mV and the sigma at 0.7 V to 3.82 mV. On
the five worst samples, the equaliser's gate taken from a separate source
that opens it 2 ns before the clock edge gave back the figures without it
(1.86 mV for 1.78 mV on sample 30), so the added shift comes from the
nodes being joined up to the start of integration. The comparator has no
signal earlier than its clock to open it sooner. The sign-off run, with the
equaliser in its drawn place, gives 1.86 mV at ss_cold (signoff/pending).

