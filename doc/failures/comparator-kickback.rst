Comparator kickback on unequal plates
=====================================

The kickback bench places two converter cores on the plates of a ±500 fF
bridge (arms 1.5 pF and 0.5 pF, 0.5 pF of parasitic on each plate, the real
excitation switch and DAC), sets the code that balances the bridge, and
prints kick_lsb, the differential error at the latch's firing in LSB. The
plan's target is 0.25 LSB. Every figure below is from that bench on the
schematic (``signoff sim signoff/onager.toml kickback --corner X``, and for
the crossings a scratch configuration with the crossing corners), run on
2026-12-25.

Cause
-----

With the revised input pair (PMOS W = 4 um, L = 0.6 um; NMOS W = 8 um,
L = 0.5 um) the bench gave 1.26 LSB at tt, 0.61 LSB at ss_cold and 3.34 LSB
at ff_hot. A trace of the plates at tt showed the common mode of both plates
rising by about 17 mV at the start of integration and the differential input
moving by about -0.8 mV within 1 ns. Two things push charge into both gates
at that edge: SP, the PMOS common source, steps from where it leaked to during
reset (0.38 V at tt, lower when hot) up to RT through M7, and the outputs are
kicked from VSS to about 1.2 V. On plates of 4.1 pF and 3.1 pF the same
charge gives different voltages, which is the differential error. Its size
follows the channel charge, so it grows from ss_cold to ff_hot.

Attempt 1: PMOS gate capacitors on CLKB
---------------------------------------

A low-threshold PMOS (L = 0.6 um) with its gate on each input and its source
and drain on CLKB, which falls at the same edge, takes charge back. Its width
was swept:

====  ========  ========  ========
W     tt        ss_cold   ff_hot
====  ========  ========  ========
1     1.06      0.53
2     0.90      0.48
3     0.74      0.42
5     0.41      0.32      0.97
7     0.13      0.24      0.06
8     0.04      0.19      0.44
====  ========  ========  ========

W = 7 um met the target at the three corners but not at the crossings:
0.29 LSB at ss, -40 C, 1.98 V and 0.41 LSB at ff, 125 C, 1.98 V with the
high MIM corner. The PMOS alone takes back too little at the cold corners and
too much at the hot ones.

Attempt 2: SP discharged to VSS in reset, PMOS capacitors
---------------------------------------------------------

An NMOS switch (W = 0.42 um) discharged SP to VSS during reset, so that the
step of SP is the full supply at every corner and matches the CLKB step of
the compensating PMOS. With the PMOS at W = 4, 5 and 6 um the kick was
0.58, 0.42 and 0.27 LSB at tt, 0.38, 0.33 and 0.29 LSB at ss_cold and -,
0.99 and 0.54 LSB at ff_hot (the W = 4 um run at ff_hot stopped on a time
step). The larger SP step made the cold corners worse, and the switch was
dropped.

Attempt 3: PMOS and NMOS gate capacitors on CLKB
-------------------------------------------------------

An NMOS on each input, its source and drain on CLKB, forms its channel only
once CLKB is low, and its share of the charge follows the NMOS threshold.
With the PMOS at W = 4 um (the input PMOS's size) and the NMOS at L = 0.5 um:

==================================  ==========  ==========
Corner                              NMOS 2 um   NMOS 2.5 um
==================================  ==========  ==========
tt                                  0.14        0.03
ss_cold                             0.07        0.00
ff_hot                              1.09 (*)    1.01 (*)
ss, 125 C, 1.62 V, high MIM         0.12        0.20
ff, -40 C, 1.62 V, low MIM          0.86 (*)    0.81 (*)
ff, 125 C, 1.62 V, low MIM          0.69 (*)    0.62 (*)
ss, -40 C, 1.98 V, high MIM         0.21        0.11
ss, -40 C, 1.62 V, low MIM          0.97 (*)    0.92 (*)
ff, 125 C, 1.98 V, high MIM         0.10        0.20
==================================  ==========  ==========

(*) At the low MIM corner the ±500 fF bridge lies outside the range (see
range-low-mim.rst): the code clips at 1023 or 0, and the comparator decides
with about 78 LSB on its input, so the kick is measured on a large input and
is not the error of a balanced decision. Where the bridge is within range
the 2.5 um NMOS keeps the kick within 0.20 LSB.

Why the compensation was removed
--------------------------------

The four capacitors add about 14 fF to each plate (ctop_int_pf 2.1826 pF to
2.1962 pF at ss_cold), and the crossings then pass the top_plate row: the dac
bench gave 2.2104 pF at ss, 125 C, 1.62 V and 2.2036 pF at ff, 125 C, 1.98 V,
both with the high MIM corner (limit 2.2 pF), and the range at tt fell from
505.0 fF to 500.04 fF (limit 500 fF). The PMOS pair alone at W = 4 um gave
2.2011 pF at the first crossing with 0.57 LSB at tt; at W = 2 um 2.1992 pF
with 0.90 LSB at tt. Without any compensation the same crossings give
2.1972 pF and 2.1900 pF. The kick is a gain error (it scales with the
imbalance, through the difference of the plates' capacitances), which the
system's two-point calibration removes with the sensor's own gain, while the
plate and the range are rows of the specification; so the compensation is
not built, and the comparator carries the kick of its cause.

Status
------

The kickback row (the plan's 0.25 LSB) is missed at every corner and stays in
signoff/pending with its figures. Three attempts are recorded above; a
compensation that meets it needs about 14 fF more on each plate, which the
top_plate and range rows do not leave.

Low-threshold input NMOS
------------------------

The low-threshold input NMOS that the offset over common mode needed
(doc/failures/fia-cm-shift-ss-cold.rst) carries more channel charge at the
start of integration, and the kick grew with it on the schematic: 1.64 LSB at
tt and 0.96 LSB at ss_cold with W = 8 um, 1.96 LSB at tt with W = 10 um. The
extracted comparator with W = 10 um gave 2.09 LSB at tt. The conversion rows
(2 LSB) still hold, with the ends of the range coding up to 2 LSB towards
mid-scale at tt; the figures of the built comparator are in the README.

Input stage with the kick cancelled in reset
--------------------------------------------

The revised input stage (doc/failures/fia-input-stage-reset-kick.rst)
removes the kick at its cause with no device on the plates: the
integration nodes are kicked to their integration level while the
comparator is in reset, so the pair's turn-on draws only the two channel
charges, which cancel. The kickback bench, now at ±400 fF and scaled to
±500 fF, gave 0.18 LSB at tt, 0.22 LSB at ss_cold and 0.20 LSB at ff_hot on
the extracted comparator (run on 2026-12-26), and the row is met.
