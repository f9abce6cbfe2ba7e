Offset sigma on other mismatch draws
====================================

The offset_sigma row (at most 4 mV over 30 fixed-seed samples, locked at
tt) and the project's rows at 0.7 V and 1.1 V (every corner) were met at
3.53 mV to 3.88 mV. After the latch's output path was widened
(doc/failures/decision-slow-hot.rst) the same benches give 4.09 mV to
4.46 mV, and 4.13 mV to 4.33 mV at the six crossings: every one of these
rows misses.

Cause
-----

The kit's mismatch model draws its random values device by device in the
order of the netlist, and Magic's extraction numbers the devices of the
drawn comparator anew when a device changes: the widened devices come from
other generated cells, and the extraction listed devices X20 to X47 in
another order. Each seed's sample therefore gives most devices other
draws. The circuit change itself moved no offset of the samples tried:

- On the extraction before the change, with the new widths written into
  its netlist, the offsets of 16 samples at ss_cold were those of the old
  widths but one step of 0.04 mV on one sample.
- On the extraction after the change, with the old widths written back,
  the offsets of 8 samples at ss_cold were those of the new widths to
  within 0.00001 mV.

Sample 1 at ss_cold, for example, was -1.82 mV at 0.9 V and is +0.31 mV;
sample 7 was +2.48 mV and is +8.93 mV.

What it says about the design
-----------------------------

A standard deviation taken over 30 samples is itself uncertain by about
13 % (one standard error). The two sets of draws give 3.64 mV and 4.18 mV
at tt at 0.9 V, and 3.88 mV and 4.46 mV at ss_cold at 0.7 V; pooled over
the 60 samples, about 3.9 mV and 4.2 mV. The comparator's offset sits at
the 4 mV limit, not under it with margin, and which set of draws a layout
revision happens to get decides the rows. The split of the offset between
the FIA's input pairs and the latch, the equaliser's part and three
attempts at a larger input pair are in doc/failures/offset-sigma-input-pair.rst.
The rows stand unmet in signoff/pending.

Figures: ``signoff run signoff/onager.toml`` of 26 December 2026 on the
commit "Offset bench on KLU..." (sign-off corners) and ``signoff sim`` of
the offset bench at the six crossings on the commit "Latch output path
sized for speed..." (doc/crossings.rst); the draws before the change are
those of CI's run of commit "CI compute back under its limit...".
