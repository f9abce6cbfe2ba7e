Time step too small in the idle phase at ff_hot
===============================================

Failing case
------------

With the revised comparator, the decision, offset and kickback benches
stopped at ff_hot with "Timestep too small ... trouble with node vss#branch"
in the clock's high phase, after the latch had decided and the FIA had fully
stopped (gear integration, reltol 1e-4, under the .spiceinit that signoff
writes). The first cut never reached that state, because its slow clock
chain kept a node moving.

Cause and fix
-------------

After the latch has decided, the FIA runs on until its reservoir has floated
to where every device is off: in the kickback bench at tt the reservoir's top
plate reached 2.30 V and its bottom plate 1.42 V before the stop, with the
supply branch currents down at the picoampere level. The solver then chases
those currents in the VSS source with the default absolute tolerance of
1e-12 A. Trial runs, each at the corners where a bench had stopped:

- abstol=1e-11 with rshunt=1e12: decision, offset and kickback complete at
  ff_hot; decision stops at ff, 125 C, 1.62 V, kickback at ff, -40 C, 1.62 V.
- abstol=1e-10 or gmin=1e-11 added: decision completes at ff, 125 C, 1.62 V
  (2.25 ns); kickback still stops at ff, -40 C, 1.62 V, also with gmin=1e-10,
  with a 1 ns largest step, and with trapezoidal integration, which then
  stopped at tt instead; maxord=2 and chgtol=1e-16 did not help.
- abstol=1e-10 and gmin=1e-11 without rshunt: the kickback bench completes at
  tt, ff_hot, ff, -40 C, 1.62 V and ff, 125 C, 1.62 V (1.253, 3.334, 2.110 and
  2.676 LSB).

- the same without rshunt: the decision bench stops again at ff, 125 C,
  1.62 V.

The decision and offset benches now integrate with gear, reltol 1e-4,
abstol=1e-10, rshunt=1e12 and gmin=1e-11; the kickback bench with the same
but without rshunt. The shunts are 100 GOhm or more and the current tolerance
is four decades under the FIA's microampere currents. The decision time at
tt read 1.94 ns before the change and 1.946 ns after.

Supply bench
------------

In the sign-off run of 2026-12-25 the supply bench (24 us of the whole
converter) did not finish within signoff's 30-minute time-out, while other
runs shared the machine. It now takes the decision bench's options; alone
with three other simulations it finished in 15 min at tt (2.91 uA), and
checks of its first 6 us took 3.1 min with the options and 3.6 min without.

Dac bench with the extracted comparator
---------------------------------------

With the comparator extracted, the dac bench (abstol=1e-15, chgtol=1e-18)
stopped at tt at 3.2 us with "Timestep too small" on the source that holds
RB. Reruns of the same deck: with rshunt=1e12 and gmin=1e-11 added it
completed with ctop_pf = 2.1009 pF; with abstol=1e-14, chgtol=1e-17 and
gmin=1e-11 and no shunt, 2.1011 pF. The bench takes the second, so that no
shunt leaks the plate charge that it integrates.
