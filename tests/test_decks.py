# ============================================================================
# test_decks.py            benches rewritten for signoff's netlist
# ============================================================================
import pytest

from onager import decks


def test_signoff_deck_drops_cell_copies_and_roots_upper_levels(project_root):
    root = project_root
    bench = ("* title\n.include build/fia.spice\n.include netlist/comparator.spice\n"
             ".include /opt/lib.spice\nr1 a 0 1k\n")
    deck = decks.signoff_deck(bench, "/run/header.spice", "/run/cells.spice", root, {"fia"})
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "build/fia.spice" not in deck
    assert f".include {root}/netlist/comparator.spice" in lines
    assert ".include /opt/lib.spice" in lines


def test_signoff_deck_leaves_pdk_root_to_ngspice(project_root):
    library = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    deck = decks.signoff_deck(f"* title\n{library}\n", "/h.spice", "/c.spice", project_root)
    assert library in deck.splitlines()


def test_signoff_deck_drops_a_drawn_parent_that_the_netlist_defines(project_root):
    root = project_root
    bench = ("* title\n.include netlist/comparator.spice\n"
             ".include netlist/comparator_wells.spice\n")
    deck = decks.signoff_deck(bench, "/h.spice", "/c.spice", root, {"fia", "comparator"})
    assert "netlist/comparator.spice" not in deck
    assert f".include {root}/netlist/comparator_wells.spice" in deck.splitlines()


def test_subcircuit_names_are_read_in_lower_case():
    assert decks.subcircuits(".SUBCKT Fia a\n.ends\n  .subckt latch b\n") == {"fia", "latch"}


def test_missing_project_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        decks.signoff_deck("* t\n.include netlist/none.spice\n", "/h", "/c", str(tmp_path), set())


def test_spice_numbers_take_their_suffix():
    assert decks.spice_number("500f") == pytest.approx(500e-15)
    assert decks.spice_number("0.5p") == pytest.approx(0.5e-12)
    assert decks.spice_number("1.5Meg") == pytest.approx(1.5e6)
    assert decks.spice_number("2m") == pytest.approx(2e-3)
    assert decks.spice_number("-3e-3") == pytest.approx(-3e-3)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError, match="not a SPICE number"):
        decks.spice_number("{vdd}")


def test_deck_parameter_reads_a_literal_line():
    text = "* t\n.param c_arm  = 1p\n.param d_c = 500f\n.param vexc_v = {vdd}\n"
    assert decks.deck_parameter(text, "d_c") == pytest.approx(500e-15)
    assert decks.deck_parameter(text, "C_ARM") == pytest.approx(1e-12)


def test_missing_or_expression_parameter_fails():
    text = "* t\n.param vexc_v = {vdd}\n"
    with pytest.raises(ValueError, match="no literal .param c_par"):
        decks.deck_parameter(text, "c_par")
    with pytest.raises(ValueError, match="not a SPICE number"):
        decks.deck_parameter(text, "vexc_v")
