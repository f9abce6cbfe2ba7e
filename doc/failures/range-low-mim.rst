Range short of ±500 fF at the low-MIM corner (open)
====================================================

The range row asks for ±500 fF of imbalance at every corner. At ff_hot the
kit's low-MIM corner shrinks each DAC unit by about 17 %, and the DAC as built
(5+5 split, 16.36 fF unit) reaches only 440.4 fF there. Three changes were
tried and are recorded below. None of them is kept in the design.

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

2. Larger unit
--------------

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

3. Less fixed capacitance
-------------------------

The plate carries about 32 fF that is neither sensor, bench parasitic nor
DAC (section 5 gives the estimate). The comparator input is the largest part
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

4. Split 6+4
------------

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

With the step at tt 0.6 % larger than in section 1, the ss_cold plate grew by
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

5. Best figure
--------------

The best range at ff_hot that keeps both the plate and the step rows is
443.1 fF (section 3). A unit that puts the ss_cold plate exactly at 2.2 pF,
with the step row set aside, would give about 468 fF at ff_hot, interpolated
between sections 1 and 2.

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
