# ============================================================================
# noise_window.py          comparator noise over the decision window
# ============================================================================
"""Reads the noise bench's run folder and prints vn_uv and its parts.

The FIA integrates its input over the window T, so a one-sided input-referred
density S(f) gives the variance

    sigma^2 = integral S(f) sinc^2(f T) df,    sinc(x) = sin(pi x) / (pi x)

which is S / (2 T) for white noise.  The latch density is weighted the same
way over its own window and divided by the FIA gain, as is the reset noise
kT/C of both integration nodes.  All of it is an estimate from .noise.
"""

import math
import os
import sys

from onager import spicelog

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# points a decade on the integration grid
GRID = 4000

FIGURES = ["window_ns", "latch_window_ns", "fia_gain", "c_outp_ff", "c_outn_ff"]


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------
def read_spectrum(path):
    """Frequencies in Hz and densities in V/sqrt(Hz) from an ngspice wrdata file."""
    frequencies = []
    densities = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except (IndexError, ValueError):
                raise ValueError(f"{path} line {number} is not a frequency and a density")
            if not (math.isfinite(frequency) and math.isfinite(density)):
                raise ValueError(f"{path} line {number} is not finite")
            if frequency <= 0 or density < 0:
                raise ValueError(f"{path} line {number} has a frequency or density out of range")
            if frequencies and frequency <= frequencies[-1]:
                raise ValueError(f"{path} line {number} does not rise in frequency")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    return frequencies, densities


def sinc_squared(x):
    if x == 0:
        return 1.0
    return (math.sin(math.pi * x) / (math.pi * x)) ** 2


def window_rms(frequencies, densities, window_s):
    """RMS of the input averaged over window_s, in volts."""
    if not window_s > 0:
        raise ValueError(f"window of {window_s} s is not positive")
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points")

    # log-log interpolation of the power density onto a fine grid
    logs_f = [math.log(f) for f in frequencies]
    logs_p = [math.log(max(d, 1e-300) ** 2) for d in densities]
    start, stop = logs_f[0], logs_f[-1]
    steps = max(2, int(GRID * (stop - start) / math.log(10)))
    total = 0.0
    previous = None
    segment = 0
    for step in range(steps + 1):
        log_f = start + (stop - start) * step / steps
        while segment < len(logs_f) - 2 and log_f > logs_f[segment + 1]:
            segment += 1
        share = (log_f - logs_f[segment]) / (logs_f[segment + 1] - logs_f[segment])
        log_p = logs_p[segment] + share * (logs_p[segment + 1] - logs_p[segment])
        frequency = math.exp(log_f)
        # integrand per unit of ln f
        value = math.exp(log_p) * sinc_squared(frequency * window_s) * frequency
        if previous is not None:
            total += 0.5 * (value + previous) * (stop - start) / steps
        previous = value
    return math.sqrt(total)


# ----------------------------------------------------------------------------
# Reset noise and the sum
# ----------------------------------------------------------------------------
def reset_rms(c_plus, c_minus, celsius):
    """Differential kT/C noise of the two integration nodes, in volts."""
    if not (c_plus > 0 and c_minus > 0):
        raise ValueError("node capacitances must be positive")
    kelvin = celsius + ZERO_CELSIUS
    if not kelvin > 0:
        raise ValueError(f"temperature {celsius} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin * (1 / c_plus + 1 / c_minus))


def noise_parts(values, fia_spectrum, latch_spectrum, celsius, source="the noise bench"):
    """Input-referred parts and total in microvolts."""
    window_ns, latch_window_ns, gain, c_outp_ff, c_outn_ff = spicelog.require(values, FIGURES, source)
    if not gain > 0:
        raise ValueError(f"{source} gives an FIA gain of {gain}, not positive")
    fia = window_rms(*fia_spectrum, window_ns * 1e-9)
    latch = window_rms(*latch_spectrum, latch_window_ns * 1e-9) / gain
    reset = reset_rms(c_outp_ff * 1e-15, c_outn_ff * 1e-15, celsius) / gain
    total = math.sqrt(fia ** 2 + latch ** 2 + reset ** 2)
    return {"vn_uv": total * 1e6, "vn_fia_uv": fia * 1e6,
            "vn_latch_uv": latch * 1e6, "vn_reset_uv": reset * 1e6}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        celsius_text = os.environ.get("SIGNOFF_TEMP")
        if celsius_text is None:
            raise ValueError("SIGNOFF_TEMP is not set")
        celsius = float(celsius_text)
        log_path = os.path.join(folder, "run.log")
        with open(log_path) as log:
            values = spicelog.figures(log.read())
        fia_spectrum = read_spectrum(os.path.join(folder, "fia_noise.dat"))
        latch_spectrum = read_spectrum(os.path.join(folder, "latch_noise.dat"))
        parts = noise_parts(values, fia_spectrum, latch_spectrum, celsius, log_path)
    except (OSError, ValueError) as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1
    for name in ["vn_fia_uv", "vn_latch_uv", "vn_reset_uv", "vn_uv"]:
        print(f"{name} = {parts[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
