# ============================================================================
# datasheet.py             datasheet curves and tables from the runs
# ============================================================================
"""python3 -m onager.datasheet RUNS FIGURES writes the datasheet's PNG curves
into FIGURES and its tables, as Markdown, into RUNS/tables.md. RUNS holds the
signoff sim folders that make datasheet writes."""

import csv
import os
import sys

from onager import linearity, model, spicelog

CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = ("0.7", "0.8", "0.9", "1.0", "1.1")
CALIBRATION_FF = (-400.0, 400.0)
SEEDS = 10
SIZE = (6.0, 3.4)


# ----------------------------------------------------------------------------
# Run outputs
# ----------------------------------------------------------------------------
def run_folder(runs, bench, where):
    return os.path.join(runs, bench, "spec", bench, where)


def figures(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing; run make datasheet")
    with open(path) as handle:
        return spicelog.figures(handle.read())


def levels_at(runs, corner):
    path = os.path.join(run_folder(runs, "model", corner), model.TRANSITION_FILE)
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing; run make datasheet")
    with open(path) as handle:
        return linearity.read_levels(handle.read(), path)


def seed_levels(runs):
    """Levels of every locked seed at every corner, by (corner, seed)."""
    levels = {}
    folder = os.path.join(runs, "model_seeds", "spec", "model")
    for corner in CORNERS:
        for seed in range(1, SEEDS + 1):
            path = os.path.join(folder, f"{corner}_sample_{seed}", model.TRANSITION_FILE)
            if not os.path.isfile(path):
                raise ValueError(f"{path} is missing; run make datasheet")
            with open(path) as handle:
                levels[corner, seed] = linearity.read_levels(handle.read(), path)
    return levels


def row_values(runs, bench, row):
    """Values of a row by where they were taken, from a run's values.csv."""
    path = os.path.join(runs, bench, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing; run make datasheet")
    with open(path) as handle:
        return {line["where"]: float(line["value"]) for line in csv.DictReader(handle)
                if line["row"] == row}


# ----------------------------------------------------------------------------
# Transfer figures
# ----------------------------------------------------------------------------
def offset_ff(levels):
    """Imbalance at the centre of the reset code, zero for an ideal converter."""
    return (levels[511] + levels[512]) / 2


def calibration(levels, points=CALIBRATION_FF):
    """Worst reading error in fF over the range inside the two calibration
    points, before (a reading of 1 fF a code from code 512) and after a
    two-point calibration of gain and offset at those points."""
    centres = [(low + high) / 2 for low, high in zip(levels, levels[1:])]
    codes = range(1, len(levels))

    def code_of(imbalance):
        return sum(1 for level in levels if level <= imbalance)

    low_code, high_code = (code_of(point) for point in points)
    gain = (high_code - low_code) / (points[1] - points[0])
    before = after = 0.0
    for code, centre in zip(codes, centres):
        if not points[0] <= centre <= points[1]:
            continue
        before = max(before, abs((code - 512) * 1.0 - centre))
        after = max(after, abs(points[0] + (code - low_code) / gain - centre))
    return gain, before, after


# ----------------------------------------------------------------------------
# Model variants
# ----------------------------------------------------------------------------
def variant(runs, base, name, changes):
    """Transition levels of the tt model with some parameters changed."""
    folder = os.path.join(runs, "variants", name)
    os.makedirs(folder, exist_ok=True)
    lines = []
    with open(base) as handle:
        for line in handle:
            key = line.split()[0]
            lines.append(f"{key} {changes[key]:.9e}\n" if key in changes else line)
    path = os.path.join(folder, model.PARAMETER_FILE)
    with open(path, "w") as handle:
        handle.writelines(lines)
    return model.transition_levels(os.getcwd(), folder, path)


def sensitivities(runs):
    base = os.path.join(run_folder(runs, "model", "tt"), model.PARAMETER_FILE)
    nominal = levels_at(runs, "tt")
    step0, _, _ = linearity.endpoint(nominal)
    rows = []
    for parasitic in (0.4e-12, 0.6e-12):
        levels = variant(runs, base, f"parasitic_{parasitic * 1e15:.0f}",
                         {"sensor_c_parasitic_p": parasitic, "sensor_c_parasitic_n": parasitic})
        step, _, _ = linearity.endpoint(levels)
        rows.append((f"both parasitics {parasitic * 1e12:.1f} pF", step,
                     100 * (step / step0 - 1), offset_ff(levels) - offset_ff(nominal)))
    for difference in (10e-15, -10e-15):
        levels = variant(runs, base, f"parasitic_mismatch_{difference * 1e15:+.0f}",
                         {"sensor_c_parasitic_p": 0.5e-12 + difference / 2,
                          "sensor_c_parasitic_n": 0.5e-12 - difference / 2})
        step, _, _ = linearity.endpoint(levels)
        rows.append((f"C_PAR,P - C_PAR,N = {difference * 1e15:+.0f} fF", step,
                     100 * (step / step0 - 1), offset_ff(levels) - offset_ff(nominal)))
    return step0, rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_linearity(curves, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    for label, levels in curves.items():
        _, inl, dnl = linearity.endpoint(levels)
        top.plot(range(1, len(inl) + 1), inl, linewidth=0.7, label=label)
        bottom.plot(range(1, len(dnl) + 1), dnl, linewidth=0.7, label=label)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(fontsize=8)
    top.set_title("Model, noise off")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_transfer(levels_by_corner, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, levels in levels_by_corner.items():
        axes.step(levels, range(1, len(levels) + 1), where="post", linewidth=0.9, label=corner)
    axes.set_xlabel("imbalance dC (fF)")
    axes.set_ylabel("code")
    axes.set_xlim(-600, 600)
    axes.grid(alpha=0.3)
    axes.legend()
    axes.set_title("Model transfer at the three corners")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_comparator(noise, decision, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0], 3.0))
    for corner in CORNERS:
        left.plot([float(cm) for cm in COMMON_MODES], noise[corner], marker="o", label=corner)
        right.plot([0.7, 1.1], decision[corner], marker="o", label=corner)
    left.set_xlabel("input common mode (V)")
    left.set_ylabel("noise (uV rms)")
    right.set_xlabel("input common mode (V)")
    right.set_ylabel("decision time at 1 mV (ns)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    right.legend()
    figure.suptitle("Comparator, extracted")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_supply(currents, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(SIZE[0], 2.4))
    names = list(currents)
    axes.barh(names, [currents[name] for name in names])
    for index, name in enumerate(names):
        axes.text(currents[name], index, f" {currents[name]:.2f}", va="center")
    axes.set_xlabel("mean current at 100 kS/s, tt (uA)")
    axes.set_xlim(0, max(currents.values()) * 1.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m onager.datasheet RUNS FIGURES", file=sys.stderr)
        return 2
    runs, out = arguments
    try:
        levels = {corner: levels_at(runs, corner) for corner in CORNERS}
        noise_rows = row_values(runs, "noise", "noise")
        noise = {corner: [noise_rows[f"{corner} vcm={cm}"] for cm in COMMON_MODES]
                 for corner in CORNERS}
        decision = {}
        for corner in CORNERS:
            values = figures(os.path.join(run_folder(runs, "decision", corner), "run.log"))
            decision[corner] = [max(spicelog.require(values, [f"tdec_p_{cm}_ns", f"tdec_n_{cm}_ns"],
                                                     "the decision run"))
                                for cm in ("0p7", "1p1")]
        supply = figures(os.path.join(run_folder(runs, "supply", "tt"), "run.log"))
        vdd_ua, vexc_ua, logic_ua = spicelog.require(supply, ["vdd_ua", "vexc_ua", "logic_ua"],
                                                     "the supply run")
        dac_rows = row_values(runs, "dac_supply", "step")
        step0, variants = sensitivities(runs)
        seeds = seed_levels(runs)
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(out, exist_ok=True)
    seed_rows = {}
    for key, seed in seeds.items():
        _, inl, dnl = linearity.endpoint(seed)
        seed_rows[key] = (linearity.worst(inl), linearity.worst(dnl),
                          linearity.missing_codes(dnl))
    worst_corner, worst_seed = max(seed_rows, key=lambda key: abs(seed_rows[key][0]))
    plot_linearity({"tt, nominal": levels["tt"],
                    f"{worst_corner}, seed {worst_seed} (worst INL)": seeds[worst_corner, worst_seed]},
                   os.path.join(out, "inl_dnl.png"))
    plot_transfer(levels, os.path.join(out, "transfer.png"))
    plot_comparator(noise, decision, os.path.join(out, "comparator_cm.png"))
    plot_supply({"excitation, DAC drivers (VEXC)": abs(vexc_ua),
                 "SAR logic (VDD)": abs(logic_ua),
                 "comparator, switch gates (VDD)": abs(vdd_ua) - abs(logic_ua)},
                os.path.join(out, "supply.png"))

    lines = ["Transfer of the model at each corner, nominal, noise off.", "",
             "| corner | step (fF) | first level (fF) | last level (fF) | offset (fF) "
             "| INL (LSB) | DNL (LSB) | missing codes | error before (fF) | after (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        step, inl, dnl = linearity.endpoint(levels[corner])
        _, before, after = calibration(levels[corner])
        lines.append(f"| {corner} | {step:.4f} | {levels[corner][0]:.1f} | "
                     f"{levels[corner][-1]:.1f} | {offset_ff(levels[corner]):+.2f} | "
                     f"{abs(linearity.worst(inl)):.3f} | {abs(linearity.worst(dnl)):.3f} | "
                     f"{len(linearity.missing_codes(dnl))} | {before:.1f} | {after:.2f} |")
    lines += ["", "INL and DNL (LSB, largest magnitude with its sign) and missing codes "
              "of the model for each locked seed.", "",
              "| seed | " + " | ".join(f"INL {c} | DNL {c} | missing {c}" for c in CORNERS) + " |",
              "|---|" + "---|---|---|" * len(CORNERS)]
    for seed in range(1, SEEDS + 1):
        cells = []
        for corner in CORNERS:
            inl, dnl, missing = seed_rows[corner, seed]
            cells += [f"{inl:+.2f}", f"{dnl:+.2f}", ", ".join(map(str, missing)) or "none"]
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")
    lines += ["", f"Sensor variants of the tt model (step {step0:.4f} fF at 0.5 pF).", "",
              "| sensor | step (fF) | step change (%) | offset shift (fF) |", "|---|---|---|---|"]
    for name, step, change, shift in variants:
        lines.append(f"| {name} | {step:.4f} | {change:+.2f} | {shift:+.2f} |")
    lines += ["", "Step of the transistor DAC bench at tt against the supply (VEXC = VDD).", "",
              "| where | step (fF) |", "|---|---|"]
    for where, value in sorted(dac_rows.items()):
        lines.append(f"| {where} | {value:.5f} |")
    lines += ["", "Comparator noise (uV) by input common mode, extracted.", "",
              "| corner | " + " | ".join(f"{cm} V" for cm in COMMON_MODES) + " |",
              "|---|" + "---|" * len(COMMON_MODES)]
    for corner in CORNERS:
        lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in noise[corner]) + " |")
    lines += ["", "Decision time (ns) at 1 mV, extracted.", "", "| corner | 0.7 V | 1.1 V |",
              "|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {decision[corner][0]:.2f} | {decision[corner][1]:.2f} |")
    lines += ["", f"Supply at tt: VDD {abs(vdd_ua):.2f} uA (SAR logic {abs(logic_ua):.2f} uA), "
              f"VEXC {abs(vexc_ua):.2f} uA.", ""]
    with open(os.path.join(runs, "tables.md"), "w") as handle:
        handle.write("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
