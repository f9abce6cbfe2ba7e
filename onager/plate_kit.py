# ============================================================================
# plate_kit.py             dac bench on the kit's MIM model
# ============================================================================
"""The dac bench on the drawn plate without Magic's plate-to-plate term.

Magic adds a metal-4-over-metal-3 capacitance between the two plates of
every cap_mim_m3_1 that the kit's model already holds (tests/
test_mim_extraction.py). This bench drops every extracted capacitor between
the two plate nets of a MIM device in the plate's extraction and reruns the
deck given as its argument (benches/dac.sp for the step, the cheaper
benches/dac_plate.sp for the top plate alone), so that its figures rest on
the kit's model. The real sideways coupling between those nets, about
0.05 fF a unit on the test cell, goes with it."""

import os
import sys

from onager import dac_figures, spicelog
from onager.decks import environment, run_ngspice, signoff_deck, spice_number, subcircuits

CELL = "plate"
MIM = "sky130_fd_pr__cap_mim_m3_1"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def cell_block(lines, cell):
    """First and last line index of a subcircuit; a missing one fails."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    return start, end


def without_plate_term(text, cell=CELL):
    """The netlist with the capacitors between the two plates of every MIM
    in the cell removed, and their sum in farads."""
    lines = text.splitlines()
    start, end = cell_block(lines, cell)

    pairs = set()
    for line in lines[start:end]:
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and words[3] == MIM and words[1] != words[2]:
            pairs.add(frozenset((words[1].lower(), words[2].lower())))

    kept, removed = [], 0.0
    for index, line in enumerate(lines):
        words = line.split()
        if (start < index < end and len(words) > 3 and words[0][0] in "Cc"
                and frozenset((words[1].lower(), words[2].lower())) in pairs):
            removed += spice_number(words[3])
            continue
        kept.append(line)
    if removed == 0.0:
        raise ValueError(f"{cell} carries no extracted capacitance between MIM plates; "
                         "is it simulated from its layout?")
    return "\n".join(kept) + "\n", removed


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m onager.plate_kit DECK", file=sys.stderr)
        return 2
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        root = os.getcwd()
        with open(netlist) as handle:
            text, removed = without_plate_term(handle.read())
        path = os.path.join(folder, "cells_kit.spice")
        with open(path, "w") as handle:
            handle.write(text)
        name = os.path.splitext(os.path.basename(argv[1]))[0]
        with open(os.path.join(root, argv[1])) as handle:
            deck = signoff_deck(handle.read(), header, path, root, subcircuits(text))
        values = run_ngspice(os.path.join(folder, name), name, deck)
        ctop_pf = spicelog.require(values, ["ctop_pf"], f"the {name} run")[0]
        weights = all(key in values for key in dac_figures.weight_names("p"))
        if weights:
            step_ff, range_ff = dac_figures.step_and_range(values, f"the {name} run")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plate_kit: {error}", file=sys.stderr)
        return 1

    print(f"plate_term_ff = {removed * 1e15:.3f}")
    print(f"ctop_pf = {ctop_pf:.5f}")
    if weights:
        print(f"step_ff = {step_ff:.5f}")
        print(f"range_ff = {range_ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
