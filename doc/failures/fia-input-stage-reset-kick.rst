Input stage with the kick cancelled in reset
============================================

The comparator's kick on the plates and its offset shift over common mode
both come from the FIA input stage, so one revision was designed for both.
It met its targets on the schematic, but its first drawing missed the
decision time at ff_hot on the extraction. This note keeps the design, the
figures of its study, the failures met on the way and their fixes.

Unless stated, figures are from the schematic with stand-ins for the drawn
wiring taken from the extraction of the drawn comparator (15 fF from RB to
VSS for the C_RES plate, 8.5 fF on SN, 6 fF on SP, 18 fF on each
integration node) and the n-well diode of comparator_wells, run on
2026-12-26 with ``signoff sim signoff/onager.toml BENCH --corner X
--schematic`` in scratch copies of the project. Offset figures use 30
fixed-seed samples; a netlist with other devices draws other mismatch
values for the same seeds, so differences of about 13 % in a sigma and a
few tenths of a millivolt in a worst shift are not significant.

1. Design
---------

The stage starts from the study of the input NMOS body on VSS (note "Offset
over common mode", attempt 6): input PMOS pfet_01v8_lvt W = 2.4 um,
L = 1.0 um, input NMOS nfet_01v8_lvt W = 8 um, L = 0.5 um with its body on
VSS, and no isolated p-well or deep n-well. Three changes were added.

- Reset levels. A short pulse R after the clock falls resets OUTP and OUTN
  to VSS, and KICK then lifts them through C2 and C3 to their integration
  level while the comparator is still in reset. SP and SN float to the
  input devices' thresholds. When M7 and M8 close, the outputs do not step
  (the FIA holds their common mode), so the plates see only the channel
  charges of the two devices, which have opposite signs.
- FIA stop. A NOR of the latch's buffer nodes gives DONEB, and two NANDs of
  CLK and DONEB drive M7 and M8, so the FIA stops once the latch has
  decided (C26).
- Gate drive of M7 from a NAND, so that CLK2 and G7 switch at one edge.

The stage as built is the schematic cells/fia.sch and cells/latch.sch.

A study deck held each input on 2 pF through 1 GOhm and read the charge
that one plate gives up between the clock edge and the latch's firing,
with both inputs equal:

=========================  ==============  ==============  ==============
Charge per plate (fC)      tt              ss_cold         ff_hot
=========================  ==============  ==============  ==============
outputs reset to VSS,      10.9 / 21.2     7.2 / 17.9      15.5 / 25.4
  kicked at the edge
outputs kicked in reset    0.53 / 1.15     -1.00 / -0.05   0.85 / 2.83
=========================  ==============  ==============  ==============

(inputs at 0.7 V / 1.1 V). The charge fell by about ten times, and the
kickback bench (plates of a ±400 fF bridge through the real excitation
switch) gave 0.004 LSB at tt, 0.18 LSB at ss_cold and 0.41 LSB at ff_hot,
against 1.52 LSB to 3.90 LSB for the comparator of the sign-off run. The
convert bench at tt on this schematic gave every conversion within 1 LSB at
the model's worst imbalances (+403.6 fF and -356.1 fF), and a transfer
error of 0.15 LSB over the whole range.

The same run gave a model agreement of 2 LSB at +500 fF, the first
conversion after reset: its plates settled at 0.8685 V against 0.8724 V in
the later frames, because the integration nodes got their reset level only
at the first fall of the comparator clock, which came after the plates were
released in the first frame. The SAR logic now makes a decision on the
grounded plates in cycle 15 of every frame (COMP_CLK high in the low half
of cycle 15, while RST_TOP holds the plates), so that fall comes before the
release in the first frame after reset too. The logic testbench, the reset
test and the logic tests check the new frame.

The reset state of the input stage depends on the level its inputs had at
the last decision, since SP and SN float to the devices' thresholds. The
dac bench's floating pair, whose comparator had decided only on grounded
plates, then read V_CM 4 mV above the plates of a conversion at ff_hot
(0.9983 V against 0.9944 V), and the model, which takes V_CM from it, coded
2 LSB off the transistors at +350 fF. Reading V_CM later in the frame, on
the guess that the plates leak down, made it worse (1.0014 V, 3 LSB). The floating pair's
comparator now decides once on the excited plates before V_CM is read, and
the convert bench at ff_hot gave a model agreement of 0 LSB.

=====================  ==========  ==========  ==========
Row                    tt          ss_cold     ff_hot
=====================  ==========  ==========  ==========
offset shift, worst    1.05 mV     1.13 mV     1.25 mV
offset sigma, 0.7 V    3.65 mV     3.92 mV     3.87 mV
offset sigma, 1.1 V    3.69 mV     3.88 mV     3.64 mV
noise                  205.6 uV    212.5 uV    236.4 uV
decision time          2.16 ns     3.20 ns     1.82 ns
=====================  ==========  ==========  ==========

The offset shift met the specification's 1.5 mV at the three corners, the
plan's 1.1 mV only at tt. The offset sigma is over the plan's 3.5 mV, and
the FIA gain fell from 8.7 to 6.9 at tt (noise bench), because the long
input PMOS gives up gm.

2. Crossings, schematic
-----------------------

The decision and noise benches were run at the six crossings of
doc/crossings.rst. The decision took 4.25 ns at ss, -40 C, 1.62 V with the
low MIM corner (limit 4 ns), where the kick through C2 lifts the outputs
least and the latch's inputs sit lowest at 1.1 V, and at most 3.48 ns
elsewhere. The noise reached 253.6 uV at ff, 125 C, 1.62 V (plan 250 uV).
The extracted comparator took 4.06 ns there (decision bench of the
crossings run, doc/crossings.rst). Three changes were tried on the
schematic at that crossing; the first two draw the same mismatch as the
stage as built, so their offset figures compare sample for sample.

1. C2 and C3 at 5.2 x 9.4 um: 3.18 ns, but the worst shift at ff_hot rose
   from 1.25 mV to 1.99 mV and the sigma at 0.7 V to 4.17 mV.
2. C4 and C5 at 1 x 1 um: 3.60 ns, with the worst shift at ff_hot at
   1.45 mV against 1.25 mV. On the extraction, where ff_hot gives 1.45 mV
   as built, that would pass the specification's 1.5 mV.
3. The latch's input pair at W = 5 um instead of 4 um: 4.23 ns against
   4.25 ns, so the regeneration is not limited by that pair.

None is kept: the offset shift is a row of the specification at the three
corners, while the decision time at that crossing is a row of the
project's own, so the case stands in signoff/pending with its figure.

3. The reservoir switch M7 (C25)
--------------------------------

RT floats above VDD at 1.1 V of input common mode while the gate of M7 sits
at VSS: the decision bench prints m7_gate_max_v, 2.16 V at tt and up to
2.32 V at the crossings for this stage, and 2.12 V at tt for the comparator
of the sign-off run. Three ways to keep it within the 1.8 V devices'
limits were tried; none is kept.

1. G7 pulled down to RB instead of VSS. The charge of M7's gate then flows
   into RB at the start of integration, the reservoir must float back, and
   the worst shift at ff_hot rose from 1.21 mV to 1.64 mV for the same
   draws.
2. The same, with a MIM capacitor from RB to the node that falls with G7
   (2.8 um square) to return that charge. The extra capacitance on RB
   drew the integration nodes down to 0.60 V at 1.1 V, and the decision
   bench failed at ss_cold (no decision within the half cycle at 0.7 V).
3. G7 pulled down to the threshold of a diode-connected NMOS. M7 was then
   too weak at ss_cold, and the decision bench failed there.

The stop of the FIA ends the excursion after the decision (2.30 V at tt in
the kickback bench for the comparator of the sign-off run) but not the one
at the start of integration.

4. Drawn and extracted
----------------------

layout/comparator.tcl drew the stage (area 3232 um2, RT n-well 34.9 um2)
with DRC clean in both tools and an LVS match. On the first extraction the
decision bench failed at ff_hot and at tt: the comparator decided a -1 mV
input at 0.7 V as positive. Three causes were found and mended.

- The latch's tail net T ran in metal 3 beside the LN track only (0.25 fF
  to LN, none to LP), so its fall at the firing pulled LN down. It now runs
  in metal 2 under the channel (0.07 fF to LN).
- The done detector's BN route crossed the axis in metal 2 just above the
  LP track, which put 0.40 fF between LP and BN against 0.003 fF between
  LN and BP. It now crosses high in the n-well tier (0.14 fF). With both
  changes the offset bench without mismatch (``--samples 0``) gave a
  systematic offset at 0.7 V of -0.49 mV at ff_hot on the extraction,
  against -0.88 mV before and -0.02 mV on the schematic. OUTN's track was
  also lengthened to balance its load against OUTP's (20.03 fF and
  20.11 fF); that did not move the offset.
- The decision bench started its first decision from the simulator's
  operating point, where the integration nodes sit at VDD rather than at
  their kicked reset level, and that first decision came out wrong at
  ff_hot, which left QP high and failed the next measure. In the converter
  the decision on the grounded plates in cycle 15 sets the reset state
  before the plates float. The decision, kickback and dac benches now give
  the comparator one such decision before the judged ones, as the offset
  and noise benches do.

The decision time then came to 2.46 ns at tt, 3.61 ns at ss_cold and
2.08 ns at ff_hot on the extraction. The figures of the sign-off run are
in the README, and those at the crossings in doc/crossings.rst.
