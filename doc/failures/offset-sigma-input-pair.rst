Offset sigma at the input pair's matching limit
===============================================

The offset sigma rows miss on the extracted comparator (4.09 mV to 4.46 mV
over 30 samples, doc/failures/offset-sigma-draws.rst) and pass on the
schematic in signoff/schematic.toml on their own draws (offset bench, seeds
1 to 30, searched at 0.7 V and 1.1 V only):

========  ========  ========
Corner    0.7 V     1.1 V
========  ========  ========
ss_cold   3.58 mV   3.51 mV
ff_hot    3.58 mV   3.36 mV
========  ========  ========

Other sets of 30 draws of the same schematic, with its devices in another
netlist order, miss at ss_cold and ff_hot at 0.7 V. The kit draws its
mismatch values device by device in netlist order. The schematic and the
extraction draw other values for the same seed, because the extraction
splits every input device into two fingers and numbers the devices in its
own order. A standard deviation over 30 samples is itself uncertain by
about 13 % for normally distributed offsets. The comparator's own sigma,
taken from each device's share below, is about 3.8 mV at tt and 4.1 mV at
ss_cold, so some sets of 30 draws pass and others miss. Figures here are
from the schematic unless they say otherwise, run on 27 December 2026 with
scratch decks that are not kept.

Each device's share
-------------------

With mismatch off, a source of 10 mV was put in series with one gate at a
time and the offset bench's search (resolution 0.01 mV) found the shift of
the trip point. The slope times the kit's threshold spread for that device
(the mismatch coefficients of the kit's combined models: 5.456 mV um for the
low-threshold NMOS, 10.89 mV um for the low-threshold PMOS, 3.356 mV um and
5.856 mV um for the standard devices, over the root of the gate area) is
the device's share. The shares of both devices of a pair are added in
quadrature in the table below.

=========================  ========  ============  ============
Share (mV)                 tt 0.7 V  ss_cold 0.7 V  ff_hot 0.7 V
=========================  ========  ============  ============
FIA input NMOS (M10, M12)  3.23      3.11          3.34
FIA input PMOS (M9, M11)   1.64      1.95          1.33
latch input pair (M1, M2)  1.14      1.68          1.25
rest of the latch          0.41      0.93          0.57
total                      3.81      4.14          3.85
=========================  ========  ============  ============

At 1.1 V the totals are 3.75 mV, 3.85 mV and 3.71 mV. The NMOS slope is
0.80 to 0.87 and the PMOS slope 0.13 to 0.22, so the two sum to one, as
they must for a pair whose offset is the gm-weighted mean of its two
thresholds. The NMOS pair alone (4 um2 a device) gives 3.86 mV of threshold
difference, and with the PMOS pair's 9.94 mV no split of the gm between the
two brings the FIA below 3.6 mV at this gate area. The latch's share is
the FIA gain at work: at ss_cold the FIA gain is about 4, at tt about 6.

The equaliser
-------------

The equaliser (MEQ) was checked on a bench at the converter's timing
(1.6 MHz clock, a 312.5 ns reset after a decision on +10 mV and again after
one on -10 mV, the offset being their mean, plates of 2.1 pF restored
through 20 kOhm) at ss_cold and 0.7 V, seeds 1 to 30:

=====================================================  =========
Comparator                                             Sigma
=====================================================  =========
as built                                               3.61 mV
MEQ's gate held at VDD (the same draws as built)       4.38 mV
MEQ removed                                            4.00 mV
MEQ moved behind the latch (the draws of "removed")    3.14 mV
=====================================================  =========

On the same draws the equaliser lowers the sigma. Without it, the reset
leaves OUTP and OUTN apart by an amount set through the input pair, and that
difference adds to the NMOS pair's share: the NMOS slope goes from 0.79 to
1.05 (the method above, on this bench, after the +10 mV decision).
The equaliser is kept as it is.

The offset bench resets for 6 ns between its setup decision and the
judged one. On the 30 samples above, its offsets at 0.7 V differ from
those of the converter-timed bench by 0.19 mV rms (0.32 mV at most) with no
mean shift, and the sigmas are 3.58 mV and 3.61 mV, so the short bench
stands in for the converter's timing. Plates through 20 kOhm in place of
1 kOhm moved no offset of 8 samples.

Attempts
--------

Every attempt is bounded by the top plate. From minimum-size input devices
to the drawn ones the plate grows by 39 fF at ss_cold in integration
(2.1255 pF to 2.1647 pF, dac bench on the schematic): about 8 fF for each
um2 of input NMOS and 4.5 fF for each um2 of input PMOS. The plate has
11.5 fF left at ff, 125 C, 1.98 V with the high MIM corner (top_plate_kit
2.1885 pF), and the kick at the start of integration grows with the
difference of the two pairs' channel charges, so the NMOS cannot grow
without the PMOS.

1. Both pairs 1.25 times wider (NMOS W = 10 um, PMOS W = 3 um). The shares
   give 3.65 mV and 3.42 mV at ss_cold. The plate grows by 12.1 fF, which
   on the crossing's 2.1885 pF would make 2.2006 pF, over the limit, and
   the kick (kickback deck) goes from
   0.016, 0.170 and 0.206 LSB to 0.023, 0.215 and 0.253 LSB at tt, ss_cold
   and ff_hot. With PMOS W = 3.8 um the kick falls to 0.10, 0.17 and
   0.19 LSB, but the plate grows by 17.4 fF. Left out, not drawn.

2. NMOS W = 9 um, PMOS W = 3.4 um (plate +7.2 fF), with the latch tail at
   W = 4 um to keep the decision time. With the tail at W = 3 um the
   shares give 3.71 mV and 3.53 mV at ss_cold and the kick 0.088, 0.158
   and 0.194 LSB. A wider latch input pair (W = 8 um) took another 0.1 mV
   off on the schematic, but its tier of the drawn latch has no room for
   it. Drawn and extracted (DRC and LVS clean), the decision took 3.853 ns
   at ss, 125 C, 1.62 V (3.922 ns before) but 4.202 ns at ss, -40 C,
   1.62 V with the low MIM corner (3.986 ns before). At 1.1 V of common mode the larger NMOS pair
   drains the integration nodes through the floating SN during the reset:
   they start the decision at 0.886 V, not near 1.04 V as at 0.7 V, and
   reach the latch at 0.75 V, where its low-threshold input pair is slow.
   Left out.

3. PMOS W = 3.4 um and the tail at W = 4 um, NMOS as built. Drawn and
   extracted (DRC and LVS clean): the decision took 3.887 ns and 3.808 ns
   at the two slow crossings (3.986 ns and 3.922 ns before), but the offset
   bench on 30 samples gave sigmas of 4.00 mV to 4.17 mV at the three
   corners and a worst offset shift of 1.91 mV at ss_cold, over a tenth
   worse than the 1.70 mV listed. On the schematic, with the same draws as
   the comparator as built, the sigmas went from 3.35 mV to 3.58 mV down to
   3.27 mV to 3.55 mV, and the worst offset shift from 1.80 mV to 2.11 mV
   (6 of 90 samples over 1.5 mV): the wider PMOS takes a share of the gm
   that moves more with common mode. Left out.

Status
------

The comparator is left as built. The offset sigma rows on the extraction stay
in signoff/pending with the figures of doc/failures/offset-sigma-draws.rst. The
schematic rows of signoff/schematic.toml pass on their own draws; other sets of
30 draws miss, so the offset sigma stands unmet on the schematic too. By the
shares above, twice the gate area on both FIA pairs would bring the total at
ss_cold to about 3.2 mV, which is about 40 fF more on each plate where the
top_plate row leaves 11.5 fF. The other way is a trim, which the specification
leaves to later work.
