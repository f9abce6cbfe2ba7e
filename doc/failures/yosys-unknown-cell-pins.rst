Synthesised outputs reported undriven
=====================================

The first synthesis run stopped at ``check -assert`` with 35 problems, one for
every output bit, each reported as used but without a driver. The kit cells
that dfflibmap and abc had placed were unknown modules to Yosys, so their pin
directions were unknown and no cell output counted as a driver.

The script now reads the Liberty file with ``read_liberty -lib`` before the
RTL, which declares every kit cell as a black box with its pin directions.
The check then passes and the JSON netlist carries the directions that the
SPICE writer uses to find open tie-cell outputs.
