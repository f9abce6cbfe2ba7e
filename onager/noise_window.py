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

The integral starts at the bench's lower limit f_low_hz, where every spectrum
must begin.  The FIA is held at several points of the window (hold_ns_25 is
the 25 % point, with its spectrum in fia_noise_25.dat), and vn_uv is the
worst total over the points, printed with hold_pct and each point's total.

The flicker share of the FIA part is taken against the white floor.  The
density is modelled as S(f) = W + K / f between f1 = 1 / (10 T) and f2 = 1 / T,
which gives

    W = (f2 S(f2) - f1 S(f1)) / (f2 - f1)

from the two points, and the flicker power is the window-weighted integral of
S - W where that is positive.  The two points lie where the sinc^2 weight is
still large, and the fit removes the flicker left at f2, so the share is exact
for a density of that form.  Flicker flatter than 1/f leaves part of itself in
W, so the share is then a low estimate.
"""

import math
import os
import re
import sys

from onager import spicelog

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# points a decade on the integration grid
GRID = 4000

FIGURES = ["window_ns", "latch_window_ns", "fia_gain", "c_outp_ff", "c_outn_ff", "f_low_hz"]
HOLD_FIGURE = re.compile(r"hold_ns_(\d+)")

# a spectrum must start within this of the bench's lower limit
START_TOLERANCE = 1e-3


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


def check_spectrum(frequencies, densities, window_s):
    if not window_s > 0:
        raise ValueError(f"window of {window_s} s is not positive")
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points")


def power_density(frequencies, densities, frequency):
    """Power density at one frequency, interpolated log-log, in V^2/Hz."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:.4g} Hz is outside the spectrum")
    segment = 0
    while segment < len(frequencies) - 2 and frequency > frequencies[segment + 1]:
        segment += 1
    low, high = frequencies[segment], frequencies[segment + 1]
    share = math.log(frequency / low) / math.log(high / low)
    log_low = math.log(max(densities[segment], 1e-300) ** 2)
    log_high = math.log(max(densities[segment + 1], 1e-300) ** 2)
    return math.exp(log_low + share * (log_high - log_low))


def window_power(frequencies, densities, window_s, floor=0.0):
    """Window-weighted power of the density above floor (V^2/Hz), in V^2."""
    check_spectrum(frequencies, densities, window_s)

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
        excess = max(math.exp(log_p) - floor, 0.0)
        value = excess * sinc_squared(frequency * window_s) * frequency
        if previous is not None:
            total += 0.5 * (value + previous) * (stop - start) / steps
        previous = value
    return total


def window_rms(frequencies, densities, window_s):
    """RMS of the input averaged over window_s, in volts."""
    return math.sqrt(window_power(frequencies, densities, window_s))


def white_floor(frequencies, densities, window_s):
    """White power density W of a fit W + K / f at 1 / (10 T) and 1 / T, in V^2/Hz."""
    check_spectrum(frequencies, densities, window_s)
    high = 1 / window_s
    low = high / 10
    try:
        power_low = power_density(frequencies, densities, low)
        power_high = power_density(frequencies, densities, high)
    except ValueError as error:
        raise ValueError(f"the white floor needs the spectrum from {low:.4g} Hz "
                         f"to {high:.4g} Hz: {error}")
    # a density that rises between the points has no visible flicker there
    floor = (high * power_high - low * power_low) / (high - low)
    return min(max(floor, 0.0), power_high)


def flicker_share(frequencies, densities, window_s):
    """Fraction of the window-weighted power that lies above the white floor."""
    total = window_power(frequencies, densities, window_s)
    if not total > 0:
        raise ValueError("the spectrum has no power in the window")
    floor = white_floor(frequencies, densities, window_s)
    return window_power(frequencies, densities, window_s, floor) / total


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


def hold_points(values, source="the noise bench"):
    """Hold points of the window in percent, from the hold_ns_N figures."""
    points = sorted(int(match.group(1)) for match in map(HOLD_FIGURE.fullmatch, values) if match)
    if not points:
        raise ValueError(f"{source} gives no hold point (hold_ns_N)")
    spicelog.require(values, [f"hold_ns_{point}" for point in points], source)
    return points


def worst_point(totals):
    """Hold point with the largest total, and that total."""
    if not totals:
        raise ValueError("no hold point to choose from")
    return max(totals.items(), key=lambda item: item[1])


def check_start(spectrum, f_low, name):
    start = spectrum[0][0]
    if abs(start - f_low) > START_TOLERANCE * f_low:
        raise ValueError(f"{name} starts at {start:.4g} Hz, not at the lower limit {f_low:.4g} Hz")


def noise_parts(values, fia_spectra, latch_spectrum, celsius, source="the noise bench"):
    """Input-referred parts and totals in microvolts, at the worst hold point.

    fia_spectra maps each hold point in percent to its spectrum.
    """
    figures = spicelog.require(values, FIGURES, source)
    window_ns, latch_window_ns, gain, c_outp_ff, c_outn_ff, f_low = figures
    if not gain > 0:
        raise ValueError(f"{source} gives an FIA gain of {gain}, not positive")
    if not f_low > 0:
        raise ValueError(f"{source} gives a lower limit of {f_low} Hz, not positive")
    points = hold_points(values, source)
    missing = [point for point in points if point not in fia_spectra]
    if missing:
        raise ValueError(f"no FIA spectrum for the hold point {', '.join(map(str, missing))} %")
    check_start(latch_spectrum, f_low, "the latch spectrum")
    for point in points:
        check_start(fia_spectra[point], f_low, f"the FIA spectrum at {point} %")

    window_s = window_ns * 1e-9
    latch = window_rms(*latch_spectrum, latch_window_ns * 1e-9) / gain
    reset = reset_rms(c_outp_ff * 1e-15, c_outn_ff * 1e-15, celsius) / gain
    fia = {point: window_rms(*fia_spectra[point], window_s) for point in points}
    totals = {point: math.sqrt(fia[point] ** 2 + latch ** 2 + reset ** 2) for point in points}
    worst, total = worst_point(totals)

    parts = {"vn_uv": total * 1e6, "vn_fia_uv": fia[worst] * 1e6,
             "vn_latch_uv": latch * 1e6, "vn_reset_uv": reset * 1e6, "hold_pct": worst,
             "fia_flicker_share": flicker_share(*fia_spectra[worst], window_s)}
    for point in points:
        parts[f"vn_uv_{point}"] = totals[point] * 1e6
    return parts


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
        fia_spectra = {point: read_spectrum(os.path.join(folder, f"fia_noise_{point}.dat"))
                       for point in hold_points(values, log_path)}
        latch_spectrum = read_spectrum(os.path.join(folder, "latch_noise.dat"))
        parts = noise_parts(values, fia_spectra, latch_spectrum, celsius, log_path)
    except (OSError, ValueError) as error:
        print(f"noise_window: {error}", file=sys.stderr)
        return 1
    for point in fia_spectra:
        print(f"vn_uv_{point} = {parts[f'vn_uv_{point}']:.2f}")
    print(f"hold_pct = {parts['hold_pct']}")
    print(f"fia_flicker_share = {parts['fia_flicker_share']:.3f}")
    for name in ["vn_fia_uv", "vn_latch_uv", "vn_reset_uv", "vn_uv"]:
        print(f"{name} = {parts[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
