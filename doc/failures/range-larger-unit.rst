Range at the low-MIM corner, attempt 1: a larger unit (not kept)
================================================================

Run: ``signoff sim signoff/onager.toml dac --corner X`` on the schematic, at tt,
ss_cold and ff_hot, on 2026-12-25 (the commit "Range at the low-MIM corner:
three attempts recorded, row stays open" records the figures). The dac bench
then measured the plate with the comparator in reset; during integration
the plate is about 25 fF larger, so every top-plate figure reads about
0.025 pF low. The step row applies at tt only; the bench prints the step at
the other corners for reference. The design as built, against which the
attempt is compared, gave:

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top plate, ctop_pf (pF)    2.0526    2.1520    1.9654
step, step_ff (fF)         0.9936    1.1344    0.8619
range, range_ff (fF)       507.6     579.6     440.4
=========================  ========  ========  ========

The attempt
-----------

The unit was grown in the array generator from 2.71 um to 2.96 um square
(19.34 fF at tt), sized to reach 500 fF at ff_hot. A 2.97 um unit gave
505.4 fF there. The 2.96 um unit gave the following figures.

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top plate, ctop_pf (pF)    2.1480    2.2619    2.0476
step, step_ff (fF)         1.1276    1.2807    0.9842
range, range_ff (fF)       576.1     654.4     502.9
=========================  ========  ========  ========

The range is met at every corner, but the ss_cold plate is 62 fF over the
2.2 pF limit (about 87 fF during integration), and the step at tt is 1.128 fF
against 1 fF. The step row alone rules this out, because the MIM corner moves
step and range together: with at most 1 fF at tt, the range at tt is at most
about 511 fF, and ff_hot keeps only 0.87 of it.

The analysis of why no attempt can reach ±500 fF at ff_hot with the plate
within 2.2 pF is in the note "Range short of ±500 fF at the low-MIM corner".
