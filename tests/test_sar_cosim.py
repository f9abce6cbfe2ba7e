# ============================================================================
# test_sar_cosim.py        d_cosim and kit-cell runs of the SAR logic
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from onager import spicelog

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TARGET_CODE = 613


def run_deck(deck, home, needs=()):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    for path in needs:
        if not (ROOT / path).is_file():
            pytest.fail(f"{path} is missing; run make cosim")
    # ngspice reads .spiceinit from HOME; the benches' settings, because
    # without hsa it reads the whole kit library four times slower
    (home / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                         text=True, timeout=1200, env=os.environ | {"HOME": str(home)})
    return spicelog.figures(run.stdout + run.stderr)


def test_cosim_converts_fixed_input(tmp_path):
    values = run_deck(CASES / "sar_cosim_convert.sp", tmp_path, needs=["build/sar_cosim.so"])
    code, done = spicelog.require(values, ["dout_code", "done_v"], "the d_cosim run")
    assert code == pytest.approx(TARGET_CODE, abs=0.01)
    assert done > 1.7


def test_kit_cell_netlist_converts_fixed_input(tmp_path):
    values = run_deck(CASES / "sar_hd_convert.sp", tmp_path)
    code, done = spicelog.require(values, ["dout_code", "done_v"], "the kit-cell run")
    assert code == pytest.approx(TARGET_CODE, abs=0.01)
    assert done > 1.7
