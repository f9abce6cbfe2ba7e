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
EULER = 0.5772156649015329


def sine_integral(x):
    return sum((-1) ** k * x ** (2 * k + 1) / ((2 * k + 1) * math.factorial(2 * k + 1))
               for k in range(60))


def cosine_integral(x):
    return EULER + math.log(x) + sum((-1) ** k * x ** (2 * k) / (2 * k * math.factorial(2 * k))
                                     for k in range(1, 60))


def flicker_integral(low, high, window_s):
    """Closed form of the integral of sinc^2(f T) / f from low to high."""
    def antiderivative(frequency):
        x = math.pi * window_s * frequency
        return -math.sin(x) ** 2 / (2 * x ** 2) - math.sin(2 * x) / (2 * x) + cosine_integral(2 * x)
    return antiderivative(high) - antiderivative(low)


def white_integral(low, high, window_s):
    """Closed form of the integral of sinc^2(f T) from low to high."""
    a = math.pi * window_s
    def antiderivative(frequency):
        return (-math.sin(a * frequency) ** 2 / frequency + a * sine_integral(2 * a * frequency)) / a ** 2
    return antiderivative(high) - antiderivative(low)


def log_grid(low, high, per_decade):
    count = round(per_decade * math.log10(high / low))
    return [low * (high / low) ** (step / count) for step in range(count + 1)]


def write_spectrum(path, frequencies, densities):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequencies, densities)))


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


def test_one_over_f_matches_closed_form():
    window_s, power = 1e-9, 1e-9
    frequencies = log_grid(1, 2e9, 20)
    densities = [math.sqrt(power / f) for f in frequencies]
    rms = noise_window.window_rms(frequencies, densities, window_s)
    expected = power * flicker_integral(1, 2e9, window_s)
    assert flicker_integral(1, 1e3, window_s) == pytest.approx(math.log(1e3), rel=1e-6)
    assert rms ** 2 == pytest.approx(expected, rel=1e-3)


def test_flicker_share_of_white_plus_one_over_f():
    window_s, white, power = 1e-9, 1e-16, 1e-9
    frequencies = log_grid(1, 2e9, 50)
    densities = [math.sqrt(white + power / f) for f in frequencies]
    assert noise_window.white_floor(frequencies, densities, window_s) == pytest.approx(white, rel=1e-6)
    flicker = power * flicker_integral(1, 2e9, window_s)
    expected = flicker / (flicker + white * white_integral(1, 2e9, window_s))
    assert white_integral(1, 1e3, window_s) == pytest.approx(999, rel=1e-6)
    share = noise_window.flicker_share(frequencies, densities, window_s)
    assert share == pytest.approx(expected, rel=2e-3)


def test_flat_spectrum_has_no_flicker():
    spectrum = noise_window.read_spectrum(FLAT)
    assert noise_window.flicker_share(*spectrum, 1e-9) == pytest.approx(0, abs=1e-9)


def test_white_floor_needs_the_band_up_to_the_window():
    with pytest.raises(ValueError, match="white floor"):
        noise_window.white_floor([1e3, 1e8], [1e-8, 1e-8], 1e-9)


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
    parts = noise_window.noise_parts(values, {25: spectrum, 75: spectrum}, spectrum, 27)
    fia = 1e-8 / math.sqrt(2e-9) * 1e6
    latch = 1e-8 / math.sqrt(1e-9) / 4 * 1e6
    reset = math.sqrt(KT_27 * (1 / 50e-15 + 1 / 100e-15)) / 4 * 1e6
    assert parts["vn_fia_uv"] == pytest.approx(fia, rel=5e-3)
    assert parts["vn_latch_uv"] == pytest.approx(latch, rel=5e-3)
    assert parts["vn_reset_uv"] == pytest.approx(reset, rel=1e-6)
    assert parts["vn_uv"] == pytest.approx(math.sqrt(fia ** 2 + latch ** 2 + reset ** 2), rel=5e-3)


def test_missing_figure_or_bad_gain_fails():
    spectrum = noise_window.read_spectrum(FLAT)
    spectra = {25: spectrum, 75: spectrum}
    values = spicelog.figures(RUN.read_text())
    del values["latch_window_ns"]
    with pytest.raises(ValueError, match="latch_window_ns"):
        noise_window.noise_parts(values, spectra, spectrum, 27)
    values = spicelog.figures(RUN.read_text())
    values["fia_gain"] = -4
    with pytest.raises(ValueError, match="gain"):
        noise_window.noise_parts(values, spectra, spectrum, 27)
    values = spicelog.figures(RUN.read_text())
    del values["f_low_hz"]
    with pytest.raises(ValueError, match="f_low_hz"):
        noise_window.noise_parts(values, spectra, spectrum, 27)


# ----------------------------------------------------------------------------
# Hold points
# ----------------------------------------------------------------------------
def test_worst_point_takes_the_largest_total_in_either_order():
    assert noise_window.worst_point({25: 290.0, 75: 301.0}) == (75, 301.0)
    assert noise_window.worst_point({25: 301.0, 75: 290.0}) == (25, 301.0)
    with pytest.raises(ValueError, match="no hold point"):
        noise_window.worst_point({})


@pytest.mark.parametrize("low_point, high_point", [(25, 75), (75, 25)])
def test_parts_come_from_the_noisier_hold_point(low_point, high_point):
    values = spicelog.figures(RUN.read_text())
    frequencies, densities = noise_window.read_spectrum(FLAT)
    spectra = {low_point: (frequencies, densities),
               high_point: (frequencies, [2 * d for d in densities])}
    parts = noise_window.noise_parts(values, spectra, (frequencies, densities), 27)
    assert parts["hold_pct"] == high_point
    assert parts["vn_fia_uv"] == pytest.approx(2e-8 / math.sqrt(2e-9) * 1e6, rel=5e-3)
    assert parts["vn_uv"] == pytest.approx(parts[f"vn_uv_{high_point}"])
    assert parts[f"vn_uv_{low_point}"] < parts["vn_uv"]


def test_hold_points_come_from_the_log_and_need_spectra():
    values = spicelog.figures(RUN.read_text())
    assert noise_window.hold_points(values) == [25, 75]
    spectrum = noise_window.read_spectrum(FLAT)
    with pytest.raises(ValueError, match="hold point 75"):
        noise_window.noise_parts(values, {25: spectrum}, spectrum, 27)
    for name in ["hold_ns_25", "hold_ns_75"]:
        del values[name]
    with pytest.raises(ValueError, match="no hold point"):
        noise_window.hold_points(values)


def test_spectrum_must_start_at_the_lower_limit():
    values = spicelog.figures(RUN.read_text())
    frequencies, densities = noise_window.read_spectrum(FLAT)
    late = (frequencies[3:], densities[3:])
    with pytest.raises(ValueError, match="FIA spectrum at 75 %.*lower limit"):
        noise_window.noise_parts(values, {25: (frequencies, densities), 75: late},
                                 (frequencies, densities), 27)
    with pytest.raises(ValueError, match="latch spectrum"):
        noise_window.noise_parts(values, {25: (frequencies, densities), 75: (frequencies, densities)},
                                 late, 27)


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
    shutil.copy(FLAT, tmp_path / "fia_noise_25.dat")
    shutil.copy(FLAT, tmp_path / "latch_noise.dat")
    frequencies, densities = noise_window.read_spectrum(FLAT)
    write_spectrum(tmp_path / "fia_noise_75.dat", frequencies, [1.1 * d for d in densities])
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    values = spicelog.figures(result.stdout)
    assert values["vn_fia_uv"] == pytest.approx(1.1 * 223.6, rel=5e-3)
    assert values["vn_uv"] > values["vn_fia_uv"]
    assert values["hold_pct"] == 75
    assert values["vn_uv_75"] == pytest.approx(values["vn_uv"], rel=1e-3)
    assert values["vn_uv_25"] < values["vn_uv_75"]
    assert values["fia_flicker_share"] == pytest.approx(0, abs=1e-3)


def test_command_fails_without_spectrum_or_temperature(tmp_path):
    shutil.copy(RUN, tmp_path / "run.log")
    shutil.copy(FLAT, tmp_path / "fia_noise_25.dat")
    shutil.copy(FLAT, tmp_path / "fia_noise_75.dat")
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "latch_noise.dat" in result.stderr
    shutil.copy(FLAT, tmp_path / "latch_noise.dat")
    (tmp_path / "fia_noise_75.dat").unlink()
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "fia_noise_75.dat" in result.stderr
    shutil.copy(FLAT, tmp_path / "fia_noise_75.dat")
    shutil.copy(FLAT, tmp_path / "latch_noise.dat")
    result = run_command(tmp_path, temperature=None)
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr
