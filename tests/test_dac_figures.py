# ============================================================================
# test_dac_figures.py      step and range from a dac bench log
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from onager import dac_figures, spicelog

CASE = Path(__file__).parent / "cases" / "dac_ideal_run.log"


def test_ideal_units_give_known_step():
    values = spicelog.figures(CASE.read_text())
    step_ff, range_ff = dac_figures.step_and_range(values)
    # 16.5 fF / 32 per side, both sides, over 2 (1 - 0.48)
    assert step_ff == pytest.approx(16.5 / 16 / (2 * 0.52))
    assert range_ff == pytest.approx(511 * step_ff)


def test_missing_weight_fails():
    values = spicelog.figures(CASE.read_text())
    del values["w_n3_ff"]
    with pytest.raises(ValueError, match="w_n3_ff"):
        dac_figures.step_and_range(values)


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = subprocess.run([sys.executable, "-m", "onager.dac_figures"],
                            capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(CASE.parents[2])})
    assert result.returncode == 0, result.stderr
    values = spicelog.figures(result.stdout)
    assert values["step_ff"] == pytest.approx(0.99159, abs=1e-4)


def test_command_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "onager.dac_figures"],
                            capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(CASE.parents[2])})
    assert result.returncode != 0
    assert "run.log" in result.stderr
