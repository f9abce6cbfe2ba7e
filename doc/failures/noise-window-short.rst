Decision window too short for the noise row
===========================================

With a six-stage clock delay at L = 0.5 um the FIA integrated for 0.76 ns
at tt before the latch fired. The noise bench estimated 383 uV at tt, and
over 400 uV at the other corners, against the 300 uV limit. The FIA part
scales as one over the root of the window, and the latch and reset parts as
one over the gain.

The delay stages were lengthened to L = 0.8 um, which gives windows of
1.8 ns (tt), 2.5 ns (ss_cold) and 1.6 ns (ff_hot). The latch input pair was
changed to a low-threshold NMOS so that the latch stays fast with its inputs
near 0.78 V at ss_cold and 1.1 V input common mode. The estimate is now
261 uV (tt), 258 uV (ss_cold) and 297 uV (ff_hot), and the decision time
at ss_cold is 3.57 ns.
