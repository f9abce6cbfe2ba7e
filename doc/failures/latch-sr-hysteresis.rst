SR latch state biased the next decision
=======================================

The first latch drove the NAND SR latch straight from the regenerating nodes
LN and LP. Alone at tt, with its inputs at 0.75 V, it kept its previous
decision for inputs of 1 mV and 5 mV of either sign and toggled only at
20 mV. Each NAND has its series NMOS on or off according to the stored state,
so LN and LP saw different loads and the stored state acted as an offset of
several millivolts.

Each latch node now drives one small inverter, and a second inverter drives
the NAND input. The loads on LN and LP no longer depend on the state, and the
latch alone resolves 0.3 mV of either sign after either previous decision.
