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

Every figure is from the drawn comparator, extracted (layout/comparator.tcl,
with the low-threshold input NMOS and the 5.2 x 7.4 um kick capacitors), with
the well diodes of comparator_wells at the drawn areas. The runs were made
on 2026-12-25 from the project's working tree with ``signoff sim CONFIG
BENCH --corner NAME``, where CONFIG was a scratch configuration of kind
models that lists these six corners, the comparator with its layout and the
benches of signoff/onager.toml. The offset runs used 30 fixed-seed samples;
the sigmas below were computed from the 30 samples' offsets in the run logs
(sample standard deviation). The blocks and their benches:

- fia and latch: noise, offset with mismatch, decision, kickback;
- exc_switch and top_switch: the excitation settling trial
  (tests/cases/exc_fall.sp: lowest plate level after a reset in mid-frame,
  and EXC's residue when the plates are released);
- dac_array and dac_driver: dac (top plate, step, range).

The excitation trial does not include the comparator, and exc_switch and
top_switch have not changed since its runs on the schematic of commit "Kick
compensation dropped for the plate", so its columns are from those runs. The
dac columns were run again on 2026-12-25 after the bridge unit was grown for
the bridge node's capacitance (commit "Real-number model of the
converter…"), with the same scratch configuration.
The three sign-off corners come from the sign-off run (README, section 6).

Comparator
----------

==============  ========  =========  ========  =========  ==========  ==========  ==========
Corner          noise     decision   firing    kick       sigma       sigma       worst
                (uV)      (ns)       (ns)      (LSB)      0.7 V (mV)  1.1 V (mV)  shift (mV)
==============  ========  =========  ========  =========  ==========  ==========  ==========
ss_hot_lv       196.0     3.721      3.01      1.00       3.15        3.01        1.88
ff_cold_lv      145.1     2.274      1.69      2.94 (*)   2.98        2.91        1.13
ff_hot_lv       210.0     2.646      2.04      3.41 (*)   3.00        2.88        2.19
ss_cold_hv      133.7     2.077      1.68      2.05       3.31        3.07        2.15
ss_cold_mimlow  145.3     3.544      2.55      2.65 (*)   3.37        3.07        1.95
ff_hot_mimhigh  208.1     2.003      1.63      2.23       3.61        2.88        4.53
==============  ========  =========  ========  =========  ==========  ==========  ==========

Limits: noise 300 uV (plan's target 250 uV), decision time 4 ns (target
3.2 ns), offset shift 1.5 mV for every sample (target 1.1 mV), offset sigma
4 mV (the project's rows; target 3.5 mV), kick 0.25 LSB (the plan's target).
The firing column is the firing time at 1.1 V.
(*) the ±500 fF bridge lies outside the range at the low MIM corner, so the
kick is taken with the code clipped and many LSB on the comparator's input.

Excitation and DAC
------------------

==============  ==========  ==========  ==========  ==========  =========  =========
Corner          plate dip   EXC at      top plate   top plate   step       range
                (mV)        release     reset (pF)  integr.     (fF)       (fF)
                            (mV)                    (pF)
==============  ==========  ==========  ==========  ==========  =========  =========
ss_hot_lv       -49.8       1.86        2.1702      2.1921      1.124      574.6
ff_cold_lv      -48.3       0.00        1.9889      2.0023      0.855      436.9
ff_hot_lv       -57.5       0.18        1.9886      2.0070      0.854      436.2
ss_cold_hv      -60.5       0.00        2.1768      2.1886      1.125      574.8
ss_cold_mimlow  -40.5       0.00        1.9886      1.9978      0.856      437.2
ff_hot_mimhigh  -77.8       0.02        2.1769      2.1931      1.123      573.8
==============  ==========  ==========  ==========  ==========  =========  =========

Limits: top plate 2.2 pF, range 500 fF; the step row holds at tt only. The
plate dip is the lowest plate level after a reset in mid-frame, which stayed
at -78 mV or above at the three sign-off corners.

What missed, and where it stands
--------------------------------

- Range at the low MIM crossings (436.2 fF to 437.2 fF), as at ff_hot: the
  range row in signoff/pending, with doc/failures/range-low-mim.rst.
- Kickback at every crossing: the kickback row in signoff/pending, with
  doc/failures/comparator-kickback.rst.
- Offset shift at every crossing but ff_cold_lv (worst 4.53 mV at
  ff_hot_mimhigh, 8 of 30 samples over): the offset_cm rows in
  signoff/pending (onager and crossings), with
  doc/failures/fia-cm-shift-ss-cold.rst. The offset sigma rows are met at
  every crossing (worst 3.61 mV at 0.7 V at ff_hot_mimhigh).
- Decision time over the plan's 3.2 ns target at ss_hot_lv (3.72 ns) and
  ss_cold_mimlow (3.54 ns), under the 4 ns limit
  (doc/failures/decision-extracted.rst).
- The top plate at ss_hot_lv reads 2.1921 pF, over the plan's 2.19 pF target
  and under the 2.2 pF limit; with a 10 um input NMOS it read 2.2002 pF,
  which is why the pair stays at 8 um.
- The cases where the first cut missed (decision time at ss_cold_mimlow,
  noise at ss_hot_lv and ff_hot_mimhigh, offset shift at ss_cold_mimlow) and
  the plate at ss_hot_lv and ff_hot_mimhigh are rows of
  signoff/crossings.toml, which CI runs.

Earlier runs
------------

The same benches on the schematic of the comparator before the low-threshold
input NMOS and the layout (commit "Kick compensation dropped for the plate")
gave noise up to 256.9 uV (ff_hot_lv), decision up to 3.158 ns
(ss_cold_mimlow), kick 0.92 to 2.68 LSB, sigma up to 3.69 mV and worst shifts
of 1.45 mV to 3.75 mV.
