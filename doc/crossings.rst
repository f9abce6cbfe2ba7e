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

Every figure is from the schematic of the revised comparator (commit
"Kick compensation dropped for the plate"), with the well diodes of
comparator_wells. The runs were made on 2026-12-25 in a copy of the project
with ``signoff sim CONFIG BENCH --corner NAME``, where CONFIG was a scratch
configuration of kind models that lists these six corners and the benches of
signoff/onager.toml, plus the trial deck tests/cases/exc_fall.sp as bench
excfall. The offset runs used 30 fixed-seed samples. The blocks and their
benches:

- fia and latch: noise, offset with mismatch, decision, kickback;
- exc_switch and top_switch: the excitation settling trial (exc_fall.sp:
  lowest plate level after a reset in mid-frame, and EXC's residue when the
  plates are released);
- dac_array and dac_driver: dac (top plate, step, range).

The table was written from each run's printed figures; the three sign-off
corners come from the sign-off run of the same date (README, section 4).

Comparator
----------

==============  ========  =========  ========  =========  ==========  ==========  ==========
Corner          noise     decision   firing    kick       sigma       sigma       worst
                (uV)      (ns)       (ns)      (LSB)      0.7 V (mV)  1.1 V (mV)  shift (mV)
==============  ========  =========  ========  =========  ==========  ==========  ==========
ss_hot_lv       240.3     3.117      2.65      0.92       2.81        2.81        1.72
ff_cold_lv      195.8     1.876      1.49      2.11 (*)   2.80        2.67        1.45
ff_hot_lv       256.9     2.244      1.83      2.68 (*)   2.56        2.61        1.99
ss_cold_hv      177.0     1.742      1.50      1.09       3.00        2.83        2.42
ss_cold_mimlow  196.6     3.158      2.25      1.72 (*)   3.69        2.92        3.09
ff_hot_mimhigh  247.2     1.709      1.49      1.36       3.07        2.50        3.75
==============  ========  =========  ========  =========  ==========  ==========  ==========

Limits: noise 300 uV (plan's target 250 uV), decision time 4 ns (target
3.2 ns), offset shift 1.5 mV for every sample (target 1.1 mV), offset sigma
4 mV (the project's rows; target 3.5 mV), kick 0.25 LSB (the plan's target).
(*) the ±500 fF bridge lies outside the range at the low MIM corner, so the
kick is taken with the code clipped and about 78 LSB on the comparator's
input.

Excitation and DAC
------------------

==============  ==========  ==========  ==========  ==========  =========  =========
Corner          plate dip   EXC at      top plate   top plate   step       range
                (mV)        release     reset (pF)  integr.     (fF)       (fF)
                            (mV)                    (pF)
==============  ==========  ==========  ==========  ==========  =========  =========
ss_hot_lv       -49.8       1.86        2.1670      2.1972      1.128      576.4
ff_cold_lv      -48.3       0.00        1.9818      2.0141      0.859      438.8
ff_hot_lv       -57.5       0.18        1.9815      2.0422      0.857      438.0
ss_cold_hv      -60.5       0.00        2.1705      2.1834      1.128      576.6
ss_cold_mimlow  -40.5       0.00        1.9813      1.9950      0.859      439.1
ff_hot_mimhigh  -77.8       0.02        2.1703      2.1900      1.126      575.5
==============  ==========  ==========  ==========  ==========  =========  =========

Limits: top plate 2.2 pF, range 500 fF; the step row holds at tt only. The
plate dip is the lowest plate level after a reset in mid-frame, which stayed
at -78 mV or above at the three sign-off corners.

What missed, and where it stands
--------------------------------

- Range at the low MIM crossings (438.0 fF to 439.1 fF), as at ff_hot: the
  range row in signoff/pending, with doc/failures/range-low-mim.rst.
- Kickback at every crossing: the kickback row in signoff/pending, with
  doc/failures/comparator-kickback.rst.
- Offset shift at every crossing but ff_cold_lv (worst 3.75 mV at
  ff_hot_mimhigh): the offset_cm rows in signoff/pending (onager and
  crossings), with doc/failures/fia-cm-shift-ss-cold.rst. The offset sigma
  rows are met at every crossing (worst 3.69 mV at 0.7 V at ss_cold_mimlow).
- Noise over the plan's 250 uV target at ff_hot_lv (256.9 uV), under the
  300 uV limit; no row misses.
- With the kick compensation that doc/failures/comparator-kickback.rst
  records, the top plate passed 2.2 pF at ss_hot_lv (2.2104 pF) and
  ff_hot_mimhigh (2.2036 pF); the compensation was removed, and both cases
  are rows of signoff/crossings.toml.
- The cases where the first cut missed (decision time at ss_cold_mimlow,
  noise at ss_hot_lv and ff_hot_mimhigh, offset shift at ss_cold_mimlow) are
  rows of signoff/crossings.toml, which CI runs.
