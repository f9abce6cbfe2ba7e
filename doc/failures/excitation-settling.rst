Excitation electrode left above VSS at plate release
====================================================

Symptom
-------
The first convert run at tt (five conversions, schematic) coded +500 fF four
codes low and -500 fF two codes high, with the mid-range imbalances exact.
The first conversion after reset also showed a plate common mode 2 mV below
the others.

Cause
-----
The slew-limited pull-down of exc_switch (an L = 16 um NMOS) left EXC at
4.6 mV in the first frame and 1.4 mV in later frames when RST_TOP released
the plates in cycle 1. The arms then see an excitation step of VEXC minus
that residue while the DAC steps the full VEXC, which compresses the code
by the ratio of the residue to VEXC (1 - V_CM/VEXC). A trial at ff_hot also
showed 25 mV of residue, set by the off-state leakage of the short-channel
high-side gate against the weak pull-down.

Fix
---
The pull-down NMOS is now L = 6 um, which settles EXC to about 30 uV in the
three cycles before release at every corner. The reset NMOS and PMOS on each
top plate are widened from 0.42 um to 1 um, so that the faster fall still
dips grounded plates by at most 78 mV (ff_hot, +500 fF arm) after a reset in
mid-frame, against the 0.1 V of the frame design. The high-side gate of
exc_switch is now L = 0.5 um, which brings its leakage at ff_hot below the
pull-down's reach. All three figures come from the trial deck tests/cases/exc_fall.sp (schematic of
exc_switch and top_switch with the bench arms) run at tt, ss_cold and ff_hot.
