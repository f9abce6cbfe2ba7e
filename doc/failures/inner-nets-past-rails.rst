Inner nets past the rails
=========================

The decision bench prints the lowest and highest value of each FIA and latch
inner net over its run (fia_*_min_v, fia_*_max_v, latch_*_min_v,
latch_*_max_v). Figures are from that bench on the schematic, 2026-12-25.

Integration nodes at reset (mended)
-----------------------------------

OUTP and OUTN fell to -0.317 V at ss_cold and -0.089 V at tt when CLK2 fell
at reset: the kick capacitors (about 60 fF each) pulled the nodes down faster
than the 0.42 um reset switches could hold them. The CLK2 pull-down is now
W = 1 um (CLK2 falls slowly; its rising edge, which starts integration, is
unchanged) and the reset switches are W = 1 um. OUTP and OUTN now stay above
-0.123 V at ss_cold and -0.069 V at tt. The noise at tt went from 209.6 uV to
208.7 uV and the kickback at tt from 0.033 to 0.030 LSB.

Latch nodes at reset (left, with the reason)
--------------------------------------------

DI1 and DI2 reach -0.31 V at tt, -0.29 V at ss_cold and -0.27 V at ff_hot,
LN and LP about -0.2 V, T about -0.15 V, for about 1.5 ns at each reset. At
reset the FIA's outputs fall to VSS before CLKD falls, because CLKD waits for
the replica to recharge; the falling gates of the latch inputs pull the
floating DI nodes down through their gate capacitance until the precharge
PMOS turns on. These are n+ diffusions in the substrate. The kit's n+ junction
model (pw2nd at ff and 125 C, in a one-line ngspice deck) gives about 10 nA
per um2 at 0.27 V forward, which over 1.5 ns moves about 1.5e-17 C per um2:
a few millivolts on the node, towards VSS, while the decision is already held
by the SR latch. Reordering the resets would need the latch's clock in the FIA.

Reservoir top plate above VDD (left, with the reason)
-----------------------------------------------------

RT rises to 1.96 V on a 1.62 V supply at ss_cold and to 2.15 V on 1.98 V at
ff_hot at 1.1 V common mode, as the reservoir floats with the inputs. Its
precharge PMOS M5 has its n-well on RT, so no junction of M5 is forward
biased; its channel sees at most 0.34 V of source-to-gate voltage, under its
threshold at every corner.
