Offset over common mode (open), and offset at 0.7 V
===================================================

The offset_cm row asks that every one of 30 mismatch samples move its offset
by at most 1.5 mV as the input common mode sweeps 0.7 V to 1.1 V; the plan's
target is 1.1 mV. The project's own rows ask for an offset sigma of at most
4 mV at 0.7 V and at 1.1 V. Figures below are from the offset bench on the
schematic with 30 fixed-seed samples (``signoff sim signoff/onager.toml offset
--corner X``, each variant in a scratch copy of the project with one netlist
changed), run on 2026-12-25, unless they name the first cut.

First cut
---------

PMOS pfet_01v8_lvt W = 2 um, L = 0.7 um; NMOS nfet_01v8 W = 4 um, L = 0.5 um;
ideal 8 fF and 12 fF on the reservoir plates. At ss_cold 12 samples gave
shifts of up to 3.16 mV, 5 of 12 over 1.5 mV; at tt the worst of 12 was
0.90 mV. A deliberate 5 mV threshold shift in one input PMOS moved the
offset by 1.62 mV at 0.7 V and by 1.11 mV at 1.1 V. A wider PMOS (W = 4 um,
L = 0.35 um) brought the worst ss_cold sample of 12 to 0.90 mV but raised the
offset sigma at tt to 5.5 mV.

Cause
-----

In an FIA both devices carry the same current, and the reservoir floats until
they do. Its plates start each decision at VDD and VSS and must move towards
the input common mode; the well junctions and the plate parasitic (now in
comparator_wells) let that move draw unequal currents, so the share of the
offset that each device carries follows the common mode. With 5 mV on one
gate at ss_cold the weights were: PMOS 0.33 at 0.7 V and 0.21 at 1.1 V, NMOS
0.67 and 0.79, the latch (one over the FIA gain) 0.19 and 0.13. Removing the
wrapper's junctions halved the shift. At 0.7 V the standard-threshold NMOS is
barely on at ss_cold, so the low-threshold PMOS, whose matching is
10.9 mV um against 3.36 mV um for the NMOS, carries the largest share. Across
the 30 samples at tt the shift falls almost entirely between 0.7 V and 0.8 V
(sample with the largest shift: 2.40, 1.00, 0.37 and 0.29 mV at 0.7, 0.8, 1.0
and 1.1 V).

Revised pair, as built
----------------------

PMOS W = 4 um, L = 0.6 um (lvt); NMOS W = 8 um, L = 0.5 um; C_RES 24 um
square; well diodes in the wrapper; from the sign-off run of 2026-12-25:

=========  ==============  ==============  =================  ===============
Corner     sigma 0.7 V     sigma 1.1 V     worst shift        samples over
=========  ==============  ==============  =================  ===============
tt         2.71 mV         2.69 mV         1.91 mV            5 of 30
ss_cold    3.75 mV         2.92 mV         3.16 mV            11 of 30
ff_hot     2.80 mV         2.52 mV         3.28 mV            14 of 30
=========  ==============  ==============  =================  ===============

The six crossings are in doc/crossings.rst (worst shift 3.75 mV, at ff,
125 C, 1.98 V with the high MIM corner).

The attempts below were run while the inputs still carried the kick
compensation of doc/failures/comparator-kickback.rst; with it the pair gave
3.38, 2.98 and 2.11 mV at tt, 4.47, 3.28 and 3.75 mV at ss_cold and 3.55,
2.79 and 3.59 mV at ff_hot.

Attempts
--------

Each changes one thing from the revised pair.

=====================================  ==============  ============  ============  ===============
Change                                 corner          sigma 0.7 V   sigma 1.1 V   worst shift
=====================================  ==============  ============  ============  ===============
1. C_RES 30 um square (1.8 pF)         tt              3.34 mV       2.96 mV       1.99 mV
   C_RES 36 um square (2.6 pF)         tt              3.31 mV       2.95 mV       1.91 mV
   no kick compensation                tt              2.72 mV       2.69 mV       2.07 mV
2. PMOS W = 2 um, L = 1.2 um           ss_cold         5.36 mV       3.05 mV       7.54 mV
   PMOS W = 3 um, L = 1.0 um           ss_cold         4.65 mV       3.03 mV       5.63 mV
   PMOS W = 4 um, L = 1.0 um           ss_cold         4.15 mV       2.93 mV       4.65 mV
3. NMOS W = 12 um                      ss_cold         4.18 mV       2.90 mV       3.75 mV
   latch cross-coupled pairs L = 0.3   ss_cold         4.41 mV       3.27 mV       3.63 mV
   NMOS W = 12 um and latch L = 0.3    ss_cold_mimlow  not run       not run       decision 5.57 ns
   standard-threshold PMOS             ss_cold_mimlow  not run       not run       decision 4.89 ns
=====================================  ==============  ============  ============  ===============

The last two were stopped at the decision bench, whose slow low-MIM crossing
they fail (limit 4 ns).

A netlist with other devices draws other mismatch values for the same seeds,
and a sigma from 30 samples has a spread of about 13 %, so differences of a
few tenths of a millivolt between rows are not significant. A larger
reservoir barely moves the shift, so the reservoir's float is not
the main term at tt. A weaker or longer PMOS lowers its current at 0.7 V
without lowering its share and makes the shift worse; more PMOS area helps
the sigma at 0.7 V but not the shift. A standard PMOS, which matches better,
leaves too little headroom at 1.1 V on 1.62 V and fails the decision time at
the slow low-MIM crossing.

Analysis
--------

With the PMOS share near 0.3 at 0.7 V and near 0.2 at 1.1 V, a shift of
1.5 mV for the worst of 30 samples (about 2.5 sigma) needs the PMOS pair's
sigma under about 6 mV, against 9.9 mV now, that is about three times the
PMOS area (7 um2 a device). Each um2 of input gate adds about 6 fF to a
plate in integration, so that pair adds about 28 fF to each plate, and the
plate at ss, 125 C, 1.62 V with the high MIM corner (2.1972 pF) would pass
the 2.2 pF limit of top_plate, which already holds the DAC needed for the
range. Within the plate the offset_cm row is out of reach for this topology
and stands in signoff/pending with its best figure (3.28 mV worst at the
sign-off corners, at ff_hot, from the pair as built). The offset sigma rows
are met at every corner and crossing (worst 3.75 mV at 0.7 V at ss_cold),
over the plan's 3.5 mV target at ss_cold and at the slow low-MIM crossing.

Attempt 4: low-threshold input NMOS
-----------------------------------

The analysis above puts the shift in the share that the input PMOS takes at
0.7 V, where the standard NMOS is barely on at ss_cold. An nfet_01v8_lvt pair
of the same size is well on there. Offset bench, schematic, 30 samples, with
the planned well areas and the plate estimate of the wrapper at the time:

=======================  ==========  ==========  ==========  ====================
Input NMOS (lvt, L 0.5)  tt          ss_cold     ff_hot      sigma 0.7 V, worst
=======================  ==========  ==========  ==========  ====================
W = 8 um                 0.78 mV     1.37 mV     1.76 mV     3.52 mV (ss_cold)
W = 10 um                0.63 mV     1.21 mV     1.45 mV     3.26 mV (ss_cold)
=======================  ==========  ==========  ==========  ====================

The W = 10 um pair met the specification's 1.5 mV at the three corners on
the schematic (the plan's 1.1 mV only at tt), with noise at ff_hot down from
236 uV to 183 uV and the decision time at ss_cold at 2.96 ns.

Drawn wells, extraction and the decision time
---------------------------------------------

The drawn layout changed three things, each run at ff_hot (worst shift of 30
samples):

============================================================  =============  ==========
Variant (W = 10 um unless stated)                             netlist        ff_hot
============================================================  =============  ==========
wrapper with the drawn well areas, no plate estimate          schematic      1.64 mV
and C2/C3 5.2 x 7.4 um                                        schematic      2.62 mV
and the low-threshold replica MR2 instead                     schematic      2.19 mV
both                                                          schematic      3.71 mV
both, RT n-well 72.8 um2                                      extracted      2.77 mV
C2/C3 5.2 x 7.4 um, RT n-well 45.5 um2                        extracted      3.91 mV
============================================================  =============  ==========

The larger kick capacitors are what the extracted decision time needs
(doc/failures/decision-extracted.rst); they raise the integration nodes at
0.7 V input common mode, where the input PMOS then leaves saturation earlier
in the window, so its share of the offset moves more with common mode. The
replica change was reverted. Between runs of different netlists the worst
of 30 samples moves by several tenths of a millivolt for the same design
(the draws differ), which the two extracted rows show.

The built comparator keeps the low-threshold pair at W = 8 um: W = 10 um put
the extracted plate at ss, 125 C, 1.62 V with the high MIM corner at
2.2002 pF, over the 2.2 pF limit, and W = 8 um gives 2.1920 pF.

Attempt 5: input PMOS shape, after the layout
---------------------------------------------

With the built comparator's schematic (low-threshold NMOS W = 8 um, C2/C3
5.2 x 7.4 um, drawn well areas) the offset bench gave 3.09 mV at ff_hot (12
of 30 over). The input PMOS was then reshaped at the same 2.4 um2 of gate,
on the schematic only:

=======================  ==========  ==========  ==========  ====================
Input PMOS (lvt)         tt          ss_cold     ff_hot      sigma, worst
=======================  ==========  ==========  ==========  ====================
W = 4, L = 0.6 (built)   .           .           3.09 mV     .
W = 6.8, L = 0.35        .           .           9.10 mV     6.39 mV (0.7 V)
W = 2.4, L = 1.0         1.17 mV     2.42 mV     1.48 mV     3.73 mV (0.7 V)
=======================  ==========  ==========  ==========  ====================

A stronger PMOS takes a larger share of the offset at 0.7 V, and a weaker one
a smaller share, so with the low-threshold NMOS the weak PMOS helps, unlike
with the standard NMOS of attempt 2. W = 2.4 um, L = 1.0 um met 1.5 mV at
tt and ff_hot but not at ss_cold (5 of 30 over), with the decision time at
ss_cold at 2.66 ns on the schematic. It is not built: it still misses the
row at ss_cold, and its longer fingers need a new input-pair layout.

Attempt 6: input NMOS body on VSS, a schematic study
----------------------------------------------------

The study started from the input PMOS of attempt 5 (W = 2.4 um, L = 1.0 um)
and added 18 fF to VSS on each of OUTP and OUTN as a stand-in for the drawn
wiring, on the schematic, 30 samples at each sign-off corner. The runs were
made in a scratch copy of the commit "Real-number model of the converter…"
with the offset, decision and noise decks' probe names changed to the
schematic's.

=====================================  =====================  ================  =========  ==========
Variant                                shift tt / ss_cold /   sigma 0.7 / 1.1   decision   noise
                                       ff_hot (over 1.5 mV)   V, worst          worst      worst
=====================================  =====================  ================  =========  ==========
PMOS 2.4 / 1.0                         0.86 (0) / 2.03 (3) /  3.71 / 3.70 mV    2.75 ns    240.7 uV
                                       0.70 (0) mV
and the input NMOS body on VSS, no     0.55 (0) / 1.21 (0) /  3.70 / 3.77 mV    2.76 ns    242.6 uV
isolated p-well or deep n-well         0.59 (0) mV
=====================================  =====================  ================  =========  ==========

Both variants draw the same mismatch, so the shift fell sample for sample.
The reservoir plates must float up with the common mode before the NMOS and
PMOS currents balance, and the charge for that comes from a current
imbalance into the plates' parasitics. The p-well junction on RB (about
20 fF) was half of that parasitic; with the body on VSS it is gone, and the
body effect makes RB follow the common mode less, so the PMOS share of the
offset moves half as much over the window and the FIA gain no longer rises
with common mode. The cost is a smaller current (droop at ss_cold 33 mV
against 39 mV), 2 uV to 6 uV more noise, the offset sigma over the plan's
3.5 mV target at every corner (under the 4 mV limit), and RB dipping to
-0.26 V at ff_hot during reset.

It meets the specification's shift at the three corners on the schematic.
It is not built here: it drops the isolated p-well that the plan asks for
(a change of the architecture that needs its own review), and it needs a new
input-pair layout, a new extraction, the top plate (the NMOS gate now loads
VSS instead of the floating RB) and the crossings rerun.

Attempt 7: the revised input stage, drawn
-----------------------------------------

The study of attempt 6 was rerun with stand-ins for the drawn wiring and
the reservoir's plate, and the stage was revised for the kick as well
(doc/failures/fia-input-stage-reset-kick.rst): input PMOS W = 2.4 um,
L = 1.0 um, input NMOS W = 8 um, L = 0.5 um with its body on VSS, no
isolated p-well or deep n-well, integration nodes kicked to their level in
reset. On the schematic with the stand-ins the worst shift of 30 samples
was 1.05 mV at tt, 1.13 mV at ss_cold and 1.25 mV at ff_hot. Drawn and
extracted (``signoff sim signoff/onager.toml offset --corner X``, 30
samples, run on 2026-12-26):

=========  ==============  ==============  =================  ===============
Corner     sigma 0.7 V     sigma 1.1 V     worst shift        samples over
=========  ==============  ==============  =================  ===============
tt         3.45 mV         3.37 mV         0.94 mV            0 of 30
ss_cold    3.72 mV         3.56 mV         1.76 mV            2 of 30
ff_hot     3.40 mV         3.24 mV         1.45 mV            0 of 30
=========  ==============  ==============  =================  ===============

The worst sample at ss_cold moves its offset monotonically from -4.00 mV at
0.7 V to -2.25 mV at 1.1 V, the pattern of a PMOS share that falls with
common mode. Two further changes were tried for ss_cold on the schematic
with the stand-ins, each against the stage as built with the same draws
(1.29 mV worst at ss_cold in that run):

- Input NMOS W = 10 um: 4 of 30 samples failed at 1.1 V with offsets near
  -10 mV, where the integration nodes sit lowest and the latch's input pair
  is barely on, so the wider NMOS pulls them lower still.
- Input PMOS L = 1.2 um: 2.27 mV worst.

The row therefore stays in signoff/pending with 1.76 mV at ss_cold, which
is 2.3 times lower than the 4.06 mV of the comparator before.

Attempt 8: where the extraction's shift comes from
--------------------------------------------------

The extracted shift at ss_cold is larger than the schematic study with the
stand-ins led to expect. Thirty samples of each, offset bench at ss_cold,
run on 2026-12-26: the extracted comparator gave a shift with a standard
deviation of 0.75 mV over the samples (mean +0.20 mV, worst 1.76 mV) and
the schematic with the stand-ins 0.55 mV (mean +0.09 mV, worst 1.25 mV),
with offset sigmas at 0.7 V of 3.72 mV and 3.10 mV. The two draw different
mismatch values, so the shift's sources were measured without mismatch:
a source of 5 mV or 15 mV in series with the gates of one device group
moves the offset by that voltage times the group's weight, and a group's
share of the shift is the change of its weight from 0.7 V to 1.1 V times
its pair's threshold sigma (architecture section 5: 9.9 mV for the input
PMOS pair, 3.9 mV for the input NMOS pair, 7.1 mV for the latch's input
pair and its cross-coupled NMOS). Offset bench with ``--samples 0`` at
ss_cold, in scratch copies of the project; the extracted comparator ran as
a netlist cell (the extraction of ``signoff extract`` named as the cell's
schematic, with no layout key), with its devices and capacitors edited
there:

=========================================  ==============  ==============  ==============  ===========
Netlist (5 mV on the gates)                input PMOS      input NMOS      latch input     predicted
                                           0.7 V / 1.1 V   0.7 V / 1.1 V   0.7 V / 1.1 V   shift sigma
=========================================  ==============  ==============  ==============  ===========
schematic with the stand-ins               0.176 / 0.145   0.824 / 0.855   0.207 / 0.176   0.41 mV
and the input PMOS in two halves, as       0.172 / 0.133   .               .               .
drawn
and 9 fF from RT to VSS                    0.172 / 0.141   .               .               .
extracted                                  0.187 / 0.117   0.820 / 0.875   0.219 / 0.188   0.79 mV
extracted, no parasitic capacitors         0.188 / 0.203   .               .               .
=========================================  ==============  ==============  ==============  ===========

The latch's cross-coupled NMOS weighs 0.027 / 0.012 on the schematic and
0.055 / 0.023 extracted. The prediction from the extracted weights
(0.79 mV) matches the 0.75 mV of the thirty samples, so the shift is the
change of the input PMOS's share with common mode, which the drawn wiring
doubles: with no parasitic capacitors the PMOS share barely moves and
slightly rises. Removing one group of the extracted capacitors at a time
left a PMOS weight change of 0.055 without those on RT and RB, 0.047
without those from OUTP and OUTN to other nets than the inputs and the
reservoir, 0.063 without those on SP and SN, and 0.070 without those from
the inputs to OUTP and OUTN (0.070 with all). It is the sum: every
capacitance from a node that must move with the common mode to a fixed
potential takes charge at the start of integration, so the FIA's NMOS and
PMOS currents differ by an amount that follows the common mode (design
review C16), and the stand-ins of the study carried only part of it.

Four sizings were then tried on the extracted netlist, each with 15 mV on
the gates (a resolution of about 0.003 in a weight); predicted shift sigma
against 0.75 mV for the extraction as built:

=====================================================  ===================
Change on the extracted netlist                        predicted sigma
=====================================================  ===================
C4 and C5 at 1 x 1 um instead of 2 x 2 um              0.74 mV
C_RES 30 um square instead of 24 um                    0.72 mV
input PMOS L = 0.7 um instead of 1.0 um                0.68 mV
input NMOS L = 0.35 um instead of 0.5 um (5 mV)        0.73 mV (0.79 ref.)
=====================================================  ===================

None moves it by more than about 10 %, within the resolution of the
method, and the row needs about 25 % (a worst of 30 samples near 2.4 sigma
under 1.5 mV). The remedy lies in the wiring's fixed capacitance on the
output nodes, the reservoir plates and the common sources, or in reset
levels of those nodes that follow the input common mode; neither is built.
The row stays in signoff/pending with 1.76 mV at ss_cold.

Status
------

The paragraph below describes the comparator before attempt 7.
With the NMOS in the isolated p-well on RB, the offset over common mode and
the extracted decision time pull the integration nodes' level in opposite
directions, and the plate leaves no room for more input area. The row stays
in signoff/pending with the figures of the sign-off run in the README. The
study of attempt 6 gives the next step: the long input PMOS with the input
NMOS body on VSS, drawn and extracted, once the plan's well arrangement is
reviewed for it.
