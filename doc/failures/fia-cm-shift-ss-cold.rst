Offset change over common mode at ss_cold (open)
================================================

At ss_cold, 12 mismatch samples of the comparator gave offset changes over
0.7 V to 1.1 V of up to 3.16 mV, and 5 of the 12 exceeded the
specification's 1.5 mV. At tt the worst of 12 was 0.90 mV. A deliberate
5 mV threshold shift in one input PMOS moved the offset by 1.62 mV at 0.7 V
and by 1.11 mV at 1.1 V, so the weight of the PMOS in the offset falls from
0.32 to 0.22 across the window. The output common mode moves against the
reservoir plates as they float, which changes the drain voltages of both
devices, and at ss_cold the narrow PMOS sits in stronger inversion than the
NMOS, so its share of the transconductance follows.

A wider input PMOS (W = 4 um, L = 0.35 um) holds the PMOS weight within
0.02 and brought the worst ss_cold sample to 0.90 mV, with a lower noise
estimate, but its larger weight raised the offset sigma at tt to 5.5 mV over
12 samples. Neither sizing meets both rows, and this stays open.
