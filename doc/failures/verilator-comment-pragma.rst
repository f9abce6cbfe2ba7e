Cosim build stopped by a comment
================================

A build of the cosim library stopped with ``%Error-BADVLTPRAGMA`` at a comment
in ``rtl/sar_cosim.v`` whose first word was "Verilator". Verilator reads any
comment that begins with its own name as a pragma and rejects the unknown
ones. vlnggen still exited 0 and wrote no library, which the Makefile caught
because it checks for ``build/sar_cosim.so`` after the build.

The comment now begins with other words. Comments in the RTL must never start
with that name.
