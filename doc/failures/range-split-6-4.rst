Range at the low-MIM corner, attempt 3: a 6+4 split (not kept)
==============================================================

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

The array was split 6+4: bits 9 to 4 as 32 to 1 units on TOP, bits 3 to 0 as
8 to 1 units on BRIDGE, with one bridge unit, which attenuates by 1/16. The
unit was halved in area to keep the LSB weight. The first run at 1.87 um
stopped at ss_cold with a time step too small at 3.6 us, so the figures below
are for 1.88 um (8.24 fF at tt).

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top plate, ctop_pf (pF)    2.0565    2.1733    1.9566
step, step_ff (fF)         0.9992    1.1632    0.8480
range, range_ff (fF)       510.4     594.3     433.2
=========================  ========  ========  ========

With the step at tt 0.6 % larger than in the design as built, the ss_cold plate grew by
21 fF and the range at ff_hot fell by 7 fF. The 1.87 um unit gave 429.7 fF at
ff_hot and 506.6 fF at tt.

Over the whole code range every bottom plate swings by VEXC, so the charge
that the DAC can put on the plate nearly equals the capacitance that it adds
to the plate, whatever the split. The split therefore cannot trade plate for
range. It loses range here because the kit's MIM corner moves the effective
width and length of each capacitor by 0.095 um as well as the capacitance per
area by about 11 %. A unit of half the area has more edge for its area, and
spreads by -19 % and +22 % against -17 % and +19 % for the 2.71 um unit. A
terminating unit does not help either, since it only adds fixed capacitance
on the bridge node.

The analysis of why no attempt can reach ±500 fF at ff_hot with the plate
within 2.2 pF is in the note "Range short of ±500 fF at the low-MIM corner".
