Output reset switch moved the offset with common mode
=====================================================

The integration nodes were first reset to VSS and then lifted towards VDD/2
by sharing charge with a capacitor precharged to VDD, through an NMOS switch
that closed with CLK. The sharing overlapped the start of integration.
Mismatch samples at tt showed offset changes of up to 3.8 mV over the 0.7 V
to 1.1 V common-mode range. A deliberate 20 mV threshold shift in one sharing
switch alone moved the offset from -1.5 mV at 0.7 V to +0.2 mV at 1.1 V,
because the currents drawn while the switch settles depend on how far the
reservoir has to float.

The sharing switch was removed. Each integration node now has a kick
capacitor whose other plate is CLK2, which rises one gate after the output
resets open, so both nodes get the same edge and the final level does not
depend on any switch. The same mismatch samples then changed by at most
0.5 mV.
