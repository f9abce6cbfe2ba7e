# ============================================================================
# test_mim_extraction.py   extracted MIM unit against the kit's model
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onager import decks, spicelog

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "mim_unit.tcl"
CELLS = ("mim_full", "mim_strip")
UNIT = 2.71
DW_NOMINAL = 0.15
OMEGA = "(2 * pi * 1e6)"

# Magic 8.3.629 extracts 0.869 fF (mim_full) and 0.344 fF (mim_strip)
# between the plates on top of the device, against 16.46 fF for the model
EXTRA_PERCENT = {"mim_full": 5.28, "mim_strip": 2.09}
EXTRA_TOLERANCE = 0.25

PLATE_CAPACITOR = re.compile(r"^C\S*\s+(?:TOP\s+BOT|BOT\s+TOP)\s+(\S+)", re.MULTILINE)


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    return Path(pdk) / "sky130A"


def kit_parameter(path, name):
    match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", path.read_text(), re.MULTILINE)
    if not match:
        pytest.fail(f"{path} has no parameter {name}")
    return decks.spice_number(match.group(1))


# ----------------------------------------------------------------------------
# Kit model at tt
# ----------------------------------------------------------------------------
# sky130_fd_pr__cap_mim_m3_1 gives camimc * wc * lc + cpmimc * 2 * (wc + lc),
# with wc = w + m3_dw + tol_m3 (and lc likewise) in um. At tt, camimc and
# cpmimc come from r+c/res_typical__cap_typical__lin.spice, tol_m3 from
# r+c/res_typical__cap_typical.spice and m3_dw from
# sky130_fd_pr__model__r+c.model.spice.
def kit_model():
    ngspice = kit_root() / "libs.tech" / "ngspice"
    typical = ngspice / "r+c" / "res_typical__cap_typical.spice"
    linear = ngspice / "r+c" / "res_typical__cap_typical__lin.spice"
    common = ngspice / "sky130_fd_pr__model__r+c.model.spice"
    area = kit_parameter(linear, "camimc")
    perimeter = kit_parameter(linear, "cpmimc")
    edge = (kit_parameter(common, "m3_dw") + kit_parameter(typical, "tol_m3")) * 1e6
    side = UNIT + edge
    return {"model": area * side * side + perimeter * 4 * side,
            "shorthand": area * (UNIT + DW_NOMINAL) ** 2}


# ----------------------------------------------------------------------------
# Layout and extraction
# ----------------------------------------------------------------------------
def run_magic(folder):
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    magicrc = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                         cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                         text=True, timeout=120)
    log = run.stdout + run.stderr
    (folder / "mim_unit.log").write_text(log)

    # Magic exits 0 after a script error, so the log is searched too
    if run.returncode != 0 or "Error" in log:
        pytest.fail(f"magic failed on {SCRIPT.name}:\n{log[-2000:]}")
    for cell in CELLS:
        if f"{cell}: 0 DRC errors" not in log:
            pytest.fail(f"{cell} has no clean DRC report in the log")


def plate_parasitic(netlist, cell):
    """Parasitic capacitance between TOP and BOT written by ext2spice, in F."""
    text = netlist.read_text()
    if not re.search(rf"^\.subckt {cell} TOP BOT\s*$", text, re.MULTILINE):
        pytest.fail(f"{netlist.name} has no subcircuit {cell} TOP BOT")
    devices = re.findall(r"^X\S*\s+(.*)$", text, re.MULTILINE)
    if devices != [f"TOP BOT sky130_fd_pr__cap_mim_m3_1 l={UNIT} w={UNIT}"]:
        pytest.fail(f"{netlist.name} does not hold exactly the one unit: {devices}")
    for plate in ("TOP", "BOT"):
        if not re.search(rf"^C\S*\s+(?:{plate}\s+VSUBS|VSUBS\s+{plate})\s", text, re.MULTILINE):
            pytest.fail(f"{netlist.name} has no capacitor from {plate} to VSUBS")
    values = PLATE_CAPACITOR.findall(text)
    if not values:
        pytest.fail(f"{netlist.name} has no capacitor between TOP and BOT")
    return sum(decks.spice_number(value) for value in values)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# One deck holds the bare model and both cells, because reading the kit's
# library takes most of the run. Every plate sits on a 0 V source, and each
# AC run drives one of them, so the currents give one row of the
# capacitance matrix at a time. VSUBS is global since the extracted cells
# keep the substrate as an inner node.
def bench(folder):
    nodes = ["model_top", "model_bot"] + [f"{cell}_{plate}" for cell in CELLS
                                          for plate in ("top", "bot")]
    lines = [
        "* MIM unit, kit model and extracted cells",
        f".lib {kit_root()}/libs.tech/ngspice/sky130.lib.spice tt",
        ".global VSUBS",
        *[f".include {folder / cell}.spice" for cell in CELLS],
        "",
        f"xmodel model_top model_bot sky130_fd_pr__cap_mim_m3_1 w={UNIT} l={UNIT} mf=1",
        *[f"x{cell} {cell}_top {cell}_bot {cell}" for cell in CELLS],
        *[f"v{node} {node} 0 dc 0 ac 0" for node in nodes],
        "vsub VSUBS 0 dc 0",
        "",
        ".control",
    ]

    def drive(node, figures):
        lines.append(f"alter @v{node}[acmag] = 1")
        lines.append("ac lin 1 1meg 1meg")
        for name, source in figures:
            lines.append(f"let {name} = imag(i(v{source})) / {OMEGA}")
            lines.append(f"print {name}")
        lines.append(f"alter @v{node}[acmag] = 0")

    drive("model_top", [("c_model", "model_bot")])
    for cell in CELLS:
        drive(f"{cell}_top", [(f"c_{cell}_plates", f"{cell}_bot"), (f"c_{cell}_top_sub", "sub")])
        drive(f"{cell}_bot", [(f"c_{cell}_bot_sub", "sub")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Test
# ----------------------------------------------------------------------------
def test_magic_adds_metal4_over_metal3_to_the_kit_model(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    expected = kit_model()
    run_magic(tmp_path)
    parasitic = {cell: plate_parasitic(tmp_path / f"{cell}.spice", cell) for cell in CELLS}

    try:
        values = decks.run_ngspice(str(tmp_path), "mim_unit", bench(tmp_path))
        names = ["c_model"] + [f"c_{cell}_{part}" for cell in CELLS
                               for part in ("plates", "top_sub", "bot_sub")]
        figures = dict(zip(names, spicelog.require(values, names, "the MIM bench")))
    except (RuntimeError, ValueError) as error:
        pytest.fail(str(error))

    model = figures["c_model"]
    print(f"model      {model * 1e15:7.3f} fF  (kit formula {expected['model'] * 1e15:.3f} fF)")
    assert model == pytest.approx(expected["model"], rel=1e-3)
    assert model == pytest.approx(expected["shorthand"], rel=0.01)

    extra = {}
    for cell in CELLS:
        plates = figures[f"c_{cell}_plates"]
        extra[cell] = (plates / model - 1) * 100
        print(f"{cell:10s} {plates * 1e15:7.3f} fF  extra {extra[cell]:+5.2f} %"
              f"  TOP-VSUBS {figures[f'c_{cell}_top_sub'] * 1e15:.3f} fF"
              f"  BOT-VSUBS {figures[f'c_{cell}_bot_sub'] * 1e15:.3f} fF")
        assert plates - model == pytest.approx(parasitic[cell], abs=1e-18)

    # Magic gives the capm no capacitance and keeps its plane out of the
    # metal3-metal4 order, so metal4 over the capm couples to the metal3
    # plate as though the capm were absent. The capm, at the TOP potential,
    # screens that metal3, and the kit's model already holds the
    # plate-to-plate capacitance. Keeping metal4 to the contact strip removes
    # most of the term, but neither cell comes within 1 % of the model.
    for cell in CELLS:
        assert extra[cell] == pytest.approx(EXTRA_PERCENT[cell], abs=EXTRA_TOLERANCE)
        assert extra[cell] > 1.0
