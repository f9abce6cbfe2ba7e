.. ===========================================================================
.. crossings.rst            blocks' short benches at the range crossings
.. ===========================================================================

Crossings of the specification's ranges
=======================================

The sign-off corners hold process, supply, temperature and the MIM corner
together (tt; ss, -40 C, 1.62 V, MIM high; ff, 125 C, 1.98 V, MIM low). The
specification's ranges also allow them to cross, so each block's shortest
bench was run once, outside CI, at six crossings:

=================  =======  ======  =======  ==========
Name               Process  Supply  Temp.    MIM, res.
=================  =======  ======  =======  ==========
ss_hot_lv          ss       1.62 V  125 C    high
ff_cold_lv         ff       1.62 V  -40 C    low
ff_hot_lv          ff       1.62 V  125 C    low
ss_cold_hv         ss       1.98 V  -40 C    high
ss_cold_mimlow     ss       1.62 V  -40 C    low
ff_hot_mimhigh     ff       1.98 V  125 C    high
=================  =======  ======  =======  ==========

Runs
----

The comparator and conversion figures are from the drawn comparator with
its output equaliser (doc/failures/comparator-memory.rst) and its widened
latch output path (doc/failures/decision-slow-hot.rst) and the drawn
plates, extracted, with the n-well diode of comparator_wells at the drawn
area. They were run on 2026-12-26 on the commit "Latch output path sized
for speed..." with one ``signoff sim CONFIG noise decision kickback
offset convert``, where CONFIG was a scratch
configuration of kind models that lists these six corners, the comparator
and the plate with their layouts and the benches of signoff/onager.toml.
The offset runs used 30 fixed-seed samples; each sigma and worst shift
below is the one the run printed. The dac runs came before the dac bench's
floating pair was given a decision on the excited plates, which moves V_CM
and so step and range by a few tenths of a percent, not the plate. The
blocks and their benches:

- fia and latch: noise, offset with mismatch, decision, kickback;
- the converter: convert (five conversions, and four just past the major
  transitions, at 0.1 ns for 2 ns after each rising clock edge and 5 ns
  after each falling one);
- exc_switch and top_switch: the excitation settling trial
  (tests/cases/exc_fall.sp), unchanged since its runs on the schematic of
  commit "Kick compensation dropped for the plate", since neither switch
  nor the trial includes the comparator;
- the drawn plate (dac_array, top_switch and dac_driver): dac_plate (top
  plate), and dac (top plate, step, range), each also on the kit's MIM
  model.

Comparator
----------

==============  ========  =========  ========  ========  ==========  ==========  ==========  ========
Corner          noise     decision   firing    kick      sigma       sigma       worst       M7 gate
                (uV)      (ns)       (ns)      (LSB)     0.7 V (mV)  1.1 V (mV)  shift (mV)  (V)
==============  ========  =========  ========  ========  ==========  ==========  ==========  ========
ss_hot_lv       242.4     3.922      3.04      0.12      4.30        4.25        0.94        2.01
ff_cold_lv      186.6     2.462      1.72      0.14      4.18        4.16        0.90        2.00
ff_hot_lv       248.6     2.800      2.06      0.25      4.13        4.13        0.94        2.00
ss_cold_hv      169.8     2.121      1.70      0.14      4.33        4.27        0.86        2.30
ss_cold_mimlow  196.5     3.986      2.60      0.25      4.32        4.26        1.66        2.02
ff_hot_mimhigh  237.1     2.012      1.63      0.18      4.30        4.16        1.62        2.31
==============  ========  =========  ========  ========  ==========  ==========  ==========  ========

Limits: noise 300 uV (plan's target 250 uV), decision time 4 ns (target
3.2 ns), offset shift 1.5 mV for every sample (target 1.1 mV), offset sigma
4 mV (the project's rows; target 3.5 mV), kick 0.25 LSB at ±500 fF (the
plan's target; the bench runs at ±400 fF, inside the range at every
crossing). The firing column is the firing time at 1.1 V, the M7 gate column
the largest gate-to-channel voltage of the reservoir switch M7. The kick
at ff_hot_lv and ss_cold_mimlow is 0.2528 LSB and 0.2535 LSB. The decision
bench takes steps of about 20 ps around each clock edge
(doc/failures/decision-slow-hot.rst); with its earlier 0.5 ns steps the
comparator before the widened output path read 3.982 ns at ss_hot_lv and
4.046 ns at ss_cold_mimlow, and 4.018 ns and 4.086 ns with the present
steps. The offsets are drawn on other mismatch values than the earlier
runs below (doc/failures/offset-sigma-draws.rst).

Conversions
-----------

The convert bench at each crossing: the worst code error of the five
conversions and of the four just past the major transitions (codes 258,
765, 130 and 893), against the codes expected from the DAC
capacitance of that crossing, and the worst difference between the model's
codes and the transistors' on the five.

==============  ===========  ===========  ===========
Corner          five (LSB)   major (LSB)  model (LSB)
==============  ===========  ===========  ===========
ss_hot_lv       1            1            0
ff_cold_lv      0            0            0
ff_hot_lv       0            0            0
ss_cold_hv      0            0            0
ss_cold_mimlow  0            0            0
ff_hot_mimhigh  0            0            0
==============  ===========  ===========  ===========

Limit: 2 LSB. At ss_hot_lv the first conversion after reset codes 945 for
946 (+500 fF) and, in the second transient, 259 for 258.

Excitation and DAC
------------------

The excitation columns are from the earlier runs. The plate columns are
from the drawn plates and comparator, extracted, in a scratch
configuration with the six crossings on the commit "DAC plate drawn..."
(26 December 2026): the dac bench for the top plate in reset and during
integration, step and range, and the same deck without Magic's term
between each MIM's two plates (onager/plate_kit.py on benches/dac.sp, "kit"
columns), which the kit's model already holds (tool-mim-overlap in
signoff/pending). The plate's
shortest bench, benches/dac_plate.sp, gave 2.0149 pF to 2.2082 pF on the
extraction and 1.9952 pF to 2.1885 pF on the kit's model.

==============  ==========  ==========  ==========  ==========  ==========  =========  =========  ==========
Corner          plate dip   EXC at      top plate   top plate   top plate   step       range      range
                (mV)        release     reset (pF)  integr.     integr.,    (fF)       (fF)       kit (fF)
                            (mV)                    (pF)        kit (pF)
==============  ==========  ==========  ==========  ==========  ==========  =========  =========  ==========
ss_hot_lv       -49.8       1.86        2.1736      2.2084      2.1886      1.153      589.2      575.3
ff_cold_lv      -48.3       0.00        1.9846      2.0210      2.0013      0.888      453.6      438.1
ff_hot_lv       -57.5       0.18        1.9895      2.0222      2.0024      0.885      452.2      436.7
ss_cold_hv      -60.5       0.00        2.1717      2.2087      2.1888      1.154      589.8      575.9
ss_cold_mimlow  -40.5       0.00        1.9855      2.0175      1.9977      0.889      454.3      438.8
ff_hot_mimhigh  -77.8       0.02        2.1771      2.2105      2.1907      1.151      588.0      574.2
==============  ==========  ==========  ==========  ==========  ==========  =========  =========  ==========

Limits: top plate 2.2 pF, range 500 fF; the step row holds at tt only.

What missed, and where it stands
--------------------------------

- Range at the low MIM crossings (436.7 fF to 438.8 fF on the kit's model,
  452.2 fF to 454.3 fF on the extraction), as at ff_hot: the range row,
  recorded out of reach (doc/failures/range-low-mim.rst).
- Top plate on the extraction at the three high-MIM crossings (2.2084 pF
  to 2.2105 pF), from Magic's plate-to-plate term: a 'tool:' row of
  signoff/pending; 2.1907 pF at most on the kit's model.
- Offset shift at ss_cold_mimlow (1.66 mV, a row of signoff/crossings.toml)
  and at ff_hot_mimhigh (1.62 mV), one of 30 samples over 1.5 mV at each:
  signoff/pending.
- Offset sigma over 4 mV at every crossing (4.13 mV to 4.33 mV at 0.7 V,
  4.13 mV to 4.27 mV at 1.1 V), as at the sign-off corners on the same
  draws: signoff/pending, doc/failures/offset-sigma-draws.rst.
- Kick over the plan's 0.25 LSB at ff_hot_lv and ss_cold_mimlow (0.2528 LSB
  and 0.2535 LSB): signoff/pending.
- M7's gate-to-channel voltage over the supply at every crossing:
  signoff/pending (fia-m7-gate).
- Noise over the plan's 250 uV target nowhere (worst 248.6 uV).

Earlier runs
------------

The comparator before its latch output path was widened (commit "FIA: a
minimum PMOS on CLK (MEQ) joins OUTP and OUTN..."), drawn and extracted,
gave at these crossings noise of 169.9 uV to 248.8 uV, decision times of
2.069 ns to 4.046 ns with the decision bench's earlier 0.5 ns steps, kicks
of 0.12 LSB to 0.25 LSB (0.2529 LSB and 0.2536 LSB at ff_hot_lv and
ss_cold_mimlow), offset sigmas of 3.52 mV to 3.96 mV and worst shifts of
0.86 mV to 1.80 mV, and every conversion within 1 LSB, with six codes
just past the major transitions (642 and 381 besides the present four).

The comparator before its output equaliser (commit "Revised input stage
restored..."), drawn and extracted, gave at these crossings noise of
166.7 uV to 245.5 uV, decision times of 2.067 ns to 4.058 ns, kicks of
0.13 LSB to 0.29 LSB, offset sigmas up to 3.63 mV and worst shifts of
0.76 mV to 2.03 mV. Its mismatch samples are not the present ones: the
new device takes the 33rd place of the extraction's device order, and the
devices after it take other draws.

The comparator of the sign-off run before the revised input stage, drawn
and extracted, gave at these crossings noise of 133.7 uV to 210.0 uV,
decision times of 2.00 ns to 3.72 ns, kicks of 1.00 LSB to 3.41 LSB on
plates of ±500 fF, offset sigmas up to 3.61 mV and worst shifts of 1.13 mV
to 4.53 mV, and top plates up to 2.1931 pF.

The same benches on the schematic of the comparator before the low-threshold
input NMOS and the layout (commit "Kick compensation dropped for the plate")
gave noise up to 256.9 uV (ff_hot_lv), decision up to 3.158 ns
(ss_cold_mimlow), kick 0.92 to 2.68 LSB, sigma up to 3.69 mV and worst shifts
of 1.45 mV to 3.75 mV.
