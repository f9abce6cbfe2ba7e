# ============================================================================
# test_noise_window.py     window integration of the noise bench
# ============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from onager import noise_window, spicelog

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "noise_flat_spectrum.dat"
RUN = CASES / "noise_run.log"
ROOT = CASES.parents[1]
KT_27 = 1.380649e-23 * 300.15


# ----------------------------------------------------------------------------
# Window weighting
# ----------------------------------------------------------------------------
def test_white_noise_gives_density_over_twice_the_window():
    spectrum = noise_window.read_spectrum(FLAT)
    for window_s in (1e-9, 2e-9):
        rms = noise_window.window_rms(*spectrum, window_s)
        assert rms == pytest.approx(1e-8 / math.sqrt(2 * window_s), rel=5e-3)


def test_band_far_below_the_window_is_not_weighted():
    rms = noise_window.window_rms([1e3, 1e6], [1e-8, 1e-8], 1e-9)
    assert rms == pytest.approx(1e-8 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_band_far_above_the_window_falls_as_sinc_squared():
    window_s = 1e-9
    rms = noise_window.window_rms([1e10, 1e11], [1e-8, 1e-8], window_s)
    expected = 1e-8 * math.sqrt((1 / 1e10 - 1 / 1e11) / (2 * math.pi ** 2 * window_s ** 2))
    assert rms == pytest.approx(expected, rel=2e-2)


def test_window_must_be_positive():
    with pytest.raises(ValueError, match="not positive"):
        noise_window.window_rms([1e3, 1e6], [1e-8, 1e-8], -1e-9)


# ----------------------------------------------------------------------------
# Reset noise and the sum
# ----------------------------------------------------------------------------
def test_reset_noise_is_kt_over_c_of_both_nodes():
    assert noise_window.reset_rms(50e-15, 50e-15, 27) == pytest.approx(math.sqrt(2 * KT_27 / 50e-15))
    unequal = math.sqrt(KT_27 * (1 / 50e-15 + 1 / 100e-15))
    assert noise_window.reset_rms(50e-15, 100e-15, 27) == pytest.approx(unequal)
    assert noise_window.reset_rms(100e-15, 50e-15, 27) == pytest.approx(unequal)
    assert noise_window.reset_rms(50e-15, 50e-15, 125) > noise_window.reset_rms(50e-15, 50e-15, -40)


def test_parts_are_divided_by_the_gain_and_summed_in_quadrature():
    values = spicelog.figures(RUN.read_text())
    spectrum = noise_window.read_spectrum(FLAT)
    parts = noise_window.noise_parts(values, spectrum, spectrum, 27)
    fia = 1e-8 / math.sqrt(2e-9) * 1e6
    latch = 1e-8 / math.sqrt(1e-9) / 4 * 1e6
    reset = math.sqrt(KT_27 * (1 / 50e-15 + 1 / 100e-15)) / 4 * 1e6
    assert parts["vn_fia_uv"] == pytest.approx(fia, rel=5e-3)
    assert parts["vn_latch_uv"] == pytest.approx(latch, rel=5e-3)
    assert parts["vn_reset_uv"] == pytest.approx(reset, rel=1e-6)
    assert parts["vn_uv"] == pytest.approx(math.sqrt(fia ** 2 + latch ** 2 + reset ** 2), rel=5e-3)


def test_missing_figure_or_bad_gain_fails():
    spectrum = noise_window.read_spectrum(FLAT)
    values = spicelog.figures(RUN.read_text())
    del values["latch_window_ns"]
    with pytest.raises(ValueError, match="latch_window_ns"):
        noise_window.noise_parts(values, spectrum, spectrum, 27)
    values = spicelog.figures(RUN.read_text())
    values["fia_gain"] = -4
    with pytest.raises(ValueError, match="gain"):
        noise_window.noise_parts(values, spectrum, spectrum, 27)


# ----------------------------------------------------------------------------
# Spectrum files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    ("1e3 1e-8\n1e4 volts\n", "line 2"),
    ("1e3 1e-8\n1e3 1e-8\n", "does not rise"),
    ("1e3 1e-8\n", "fewer than two"),
    ("1e3 1e-8\n1e4 nan\n", "not finite"),
])
def test_garbled_spectrum_fails(tmp_path, text, message):
    path = tmp_path / "fia_noise.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        noise_window.read_spectrum(path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def run_command(folder, temperature="27"):
    environment = {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "onager.noise_window"],
                          capture_output=True, text=True, env=environment)


def test_command_prints_parts(tmp_path):
    shutil.copy(RUN, tmp_path / "run.log")
    shutil.copy(FLAT, tmp_path / "fia_noise.dat")
    shutil.copy(FLAT, tmp_path / "latch_noise.dat")
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    values = spicelog.figures(result.stdout)
    assert values["vn_fia_uv"] == pytest.approx(223.6, rel=5e-3)
    assert values["vn_uv"] > values["vn_fia_uv"]


def test_command_fails_without_spectrum_or_temperature(tmp_path):
    shutil.copy(RUN, tmp_path / "run.log")
    shutil.copy(FLAT, tmp_path / "fia_noise.dat")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "latch_noise.dat" in result.stderr
    shutil.copy(FLAT, tmp_path / "latch_noise.dat")
    result = run_command(tmp_path, temperature=None)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr
