Range at the low-MIM corner, attempt 2: less fixed capacitance (not kept)
=========================================================================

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

The plate carries about 32 fF that is neither sensor, bench parasitic nor
DAC (the analysis in the note "Range short of ±500 fF at the low-MIM corner"
gives the estimate). The comparator input is the largest part
of it and was not changed. The rest was cut as far as it can be defended:

- The plate reset switches (M3 and M4 of top_switch) were narrowed from
  W = 1 um to 0.42 um, keeping L = 2 um against leakage at ff_hot. Their on
  resistance gives a time constant of about 60 ns on a 2.2 pF plate at
  ss_cold, against 1.25 us of reset (estimate).
- The plate wire load was halved from 8 fF to 4 fF, and the bridge-node wire
  load from 2 fF to 1 fF, in the analog core netlist.

These changes gave the following figures.

=========================  ========  ========  ========
Figure                     tt        ss_cold   ff_hot
=========================  ========  ========  ========
top plate, ctop_pf (pF)    2.0479    2.1472    1.9608
step, step_ff (fF)         0.9989    1.1396    0.8673
range, range_ff (fF)       510.4     582.3     443.1
=========================  ========  ========  ========

Each plate lost about 4.7 fF and the range at ff_hot grew by 2.8 fF, which
leaves the step at tt 0.001 fF under its limit. The narrower switches give up
the margin that set their width in the note "Excitation electrode left above
VSS at plate release". The plate dip after a reset in mid-frame (78 mV at
W = 1 um) scales with the on resistance to about 0.19 V, against the 0.1 V of
the frame design (scaled, not simulated).

The analysis of why no attempt can reach ±500 fF at ff_hot with the plate
within 2.2 pF is in the note "Range short of ±500 fF at the low-MIM corner".
