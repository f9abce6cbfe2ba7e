Range short of ±500 fF at the low-MIM corner (open)
====================================================

The range row asks for ±500 fF of imbalance at every corner. At ff_hot the
kit's low-MIM corner shrinks each DAC unit by about 17 %, and the DAC as built
(5+5 split, 16.36 fF unit) reaches only 440.4 fF there. Three changes were
tried, each recorded in a note of its own: "attempt 1: a larger unit",
"attempt 2: less fixed capacitance" and "attempt 3: a 6+4 split". None of
them is kept in the design. This note keeps the figures of the design as
built and the analysis that shows the row out of reach.

Every figure in this note comes from the dac bench on the schematic, run on
2026-12-25 at tt, ss_cold and ff_hot with ``signoff sim signoff/onager.toml
dac --corner X``. The bench as it stands measures the plate with the
comparator in reset. During integration the plate is about 25 fF larger, so
every top-plate figure below reads about 0.025 pF low. The step row applies
at tt only, and the bench prints the step at the other corners for reference.

1. Design as built
------------------

The unchanged DAC gave the following figures.

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top plate, ctop_pf (pF)    2.0526    2.1520    1.9654
step, step_ff (fF)         0.9936    1.1344    0.8619
range, range_ff (fF)       507.6     579.6     440.4
=========================  ========  ========  ========

2. Best figure and analysis
------------------------------

The best range at ff_hot that keeps both the plate and the step rows is
443.1 fF (attempt 2). A unit that puts the ss_cold plate exactly at 2.2 pF,
with the step row set aside, would give about 468 fF at ff_hot, interpolated
between section 1 and attempt 1.

The range follows from the plate as::

    range = C_DAC · C_T / (2 · C_0),    C_0 = C_PAR + C_DAC + C_FIX,    C_T = C_A + C_0

with C_A the 1 pF arm, C_PAR the 0.5 pF sensor parasitic and C_DAC the
capacitance that the DAC adds to one plate. Solved for C_DAC, the figures of
section 1 give 620 fF at ss_cold and 433 fF at ff_hot, a ratio of 1.43, and
C_FIX = 32 fF at every corner. The sensor arm and its parasitic
take 1.5 pF of the 2.2 pF plate at ss_cold, so C_DAC at ss_cold and C_FIX
together must fit in 0.7 pF. The table gives the largest range at ff_hot that
this leaves.

===================================  =================
Fixed capacitance C_FIX              range at ff_hot
===================================  =================
none                                 491 fF
32 fF, as measured in reset          466 fF
57 fF, during integration            447 fF
===================================  =================

Even a plate with no comparator, switch or wire falls 9 fF short. Reaching
500 fF at ff_hot needs C_DAC = 511 fF there, which puts the ss_cold plate at
about 2.26 pF in reset and 2.29 pF during integration. The row stays open in
the pending list, and the system calibration removes the gain.

On the drawn plate
------------------

The drawn plate (layout/plate.tcl) replaced the estimated wire loads with
its extraction. In the sign-off run on the commit "DAC plate drawn..."
(26 December 2026) the range came to 451.9 fF at ff_hot and 590.5 fF at
ss_cold, with the top plate at 2.205 pF at ss_cold. Those figures carry
Magic's term between each MIM's two plates, 0.615 fF a unit, which the kit's
model already holds (tool-mim-overlap in signoff/pending). Without it, the
step_kit bench gave 436.4 fF at ff_hot and 576.6 fF at ss_cold, and the
top_plate_kit bench 2.1827 pF at ss_cold, so the drawn plate leaves the
analysis above as it was: the range at ff_hot is about 437 fF, and the
plate at ss_cold has 17 fF left.
