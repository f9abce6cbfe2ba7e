Plate leakage in the weight measurement at ff_hot
=================================================

The dac and weights benches measure each bit's weight as the charge that a
meter delivers to the held plate over a 200 ns window around the bit's
edge. At ff_hot the held plates leak about 2.5 nA, mostly through the
off reset switches and the drifting bridge node, and that leakage flows
through the meters as well. The P side's edges and the N side's have
opposite signs, so the same leakage made one side's weights light and the
other's heavy.

In the sign-off run of CI on 2026-12-26, the model bench at ff_hot
without mismatch read the P side's LSB at 0.268 fF and the N side's at
0.581 fF, for about 0.425 fF on either. The model's INL without mismatch
was 0.58 LSB there, against 0.05 LSB at tt, and the model_inl row's worst
seed 0.84 LSB.

A baseline window before the first edge did not fix it: the leakage
decays over the microseconds after the plates are stepped, so the baseline
(0.49 fC in 200 ns) over-corrected the later windows (0.31 fC) and read
0.514 fF and 0.337 fF (dac bench at ff_hot, ``signoff sim
signoff/onager.toml dac --corner ff_hot``).

Each window's charge now loses the leakage measured over the window's own
settled tail (its last 80 ns, scaled to the window), and each plate step of
the top-plate measurement loses that of its last 200 ns. At ff_hot the LSB
weights read 0.423 fF and 0.428 fF, bit 4 6.796 fF and 6.800 fF, and the
model's INL without mismatch is 0.05 LSB. At tt the two LSB weights moved
from 0.507 fF and 0.517 fF to 0.512 fF and 0.512 fF, and the top plate by
under 0.1 fF.
