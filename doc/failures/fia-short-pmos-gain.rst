Short standard PMOS capped the FIA gain
=======================================

The first input inverters used a standard PMOS at L = 0.15 um (W = 10 um)
with a low-threshold NMOS. At tt the output difference stopped growing near
10 mV for a 1 mV input, and the gain at latch time was about 4. The PMOS
output resistance limits the inverter's DC gain to well under ten, so the
integration nodes settle instead of integrating. At ss_cold the same PMOS
needs about 0.97 V of gate drive (constant-current threshold), which leaves
no headroom on a 1.62 V reservoir.

The input PMOS is now pfet_01v8_lvt at L = 0.7 um. Its threshold is about
0.64 V at ss_cold and its longer channel keeps the integration going, so the
gain at latch time is 5 to 10 over the corners. Its mismatch coefficient is
about twice that of the standard PMOS, which is why it is kept narrow.
