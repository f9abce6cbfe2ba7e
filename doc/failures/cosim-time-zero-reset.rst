Cosim outputs wrong until the first clock edge
==============================================

The first d_cosim run held RST_N low from time zero, yet RST_TOP stayed low,
CODE read 0 and CODE_N read 1023 until the first rising CLK edge, 312 ns into
the run. The Verilated model starts with every variable at zero and takes the
value of RST_N at its first evaluation as the previous one, so the
asynchronous reset never sees a falling edge at time zero and the flops are
reset only by the first clock edge with RST_N low.

The cosim top now drives the reset values of every output while RST_N is low,
so the outputs are right from the first evaluation (RST_TOP was measured high
1.6 ns into the run). The core itself is reset by the first clock edge inside
the reset, so a testbench must hold RST_N low over at least one rising CLK
edge. The same trap exists in Icarus when a testbench initialises RST_N to 0
in its declaration. The Icarus testbench therefore starts RST_N unknown and
drives it low at time zero, which is a falling edge.
