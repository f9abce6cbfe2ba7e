# ============================================================================
# model.py                 model bench: measured parameters, INL and DNL
# ============================================================================
import os
import subprocess
import sys

from onager import dac, dac_figures, linearity, spicelog
from onager.decks import (deck_parameter, environment, run_ngspice, signoff_deck,
                          subcircuits)

# The weights bench is the dac bench on one pair of plates without the
# integration phase, so its C_T is the plate in reset, about 2 % below the
# dac bench's figure, which is the larger of reset and integration. That
# moves the endpoint INL by under 0.01 LSB.
#
# The offset is measured although the endpoint line removes a fixed error.
# The plate's C_T + dC makes a fixed voltage about 6 % fewer fF at the ends
# of the range than in the middle, and a 6 mV offset moves the endpoint INL
# of a mismatched DAC by up to 0.4 LSB. The model bench leaves the kick out:
# a kick of 2.3 LSB at +-500 fF moved that INL by 0.06 LSB, and the kick of
# the comparator is under 0.3 LSB at every corner and crossing (kickback
# bench), so its share is under 0.01 LSB. The convert bench measures it.
# The model bench searches each offset to 0.31 mV instead of the offset
# bench's 0.04 mV, in 16 transients instead of 31: 0.3 mV of offset moves
# that INL by about 0.02 LSB.
COARSE_OFFSET = {"\n  let steps = 5\n": "\n  let steps = 2\n",
                 "\n    let steps = 10\n": "\n    let steps = 7\n",
                 "\n        let steps = 10\n": "\n        let steps = 7\n"}

WEIGHT_BENCH = "weights"
COMPARATOR_BENCHES = ("offset", "kickback")
MODEL = "build/model/model_tb.vvp"
PARAMETER_FILE = "model_parameters.txt"
TRANSITION_FILE = "transitions.txt"

# offset bench figure at each common-mode point of the comparator model
OFFSET_FIGURES = {"0p7": "offset_0p7_mv", "0p8": "offset_0p8_mv", "0p9": "offset_mv",
                  "1p0": "offset_1p0_mv", "1p1": "offset_1p1_mv"}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def parameters(weight_values, offset_values, kick_values, weight_text, kick_text,
               weight_bench=WEIGHT_BENCH):
    """Model parameters in SI units from the three benches' figures and decks."""
    run = f"the {weight_bench} run"
    weights_p, weights_n, _, vexc = dac_figures.read_bench(weight_values, run)
    v_cm_p, v_cm_n, ctop_p, ctop_n = spicelog.require(
        weight_values, ["v_cm_p", "v_cm_n", "ctop_p_pf", "ctop_n_pf"], run)

    sensor = {}
    for name, deck_name in (("c_arm", "c_arm"), ("c_parasitic", "c_par")):
        value = deck_parameter(weight_text, deck_name, f"the {weight_bench} bench")
        if abs(deck_parameter(kick_text, deck_name, "the kickback bench") - value) > 1e-18:
            raise ValueError(f"the {weight_bench} and kickback benches differ in {deck_name}")
        sensor[name] = value

    # the model's sensor is the bench's own, the one the plate was measured with
    values = {"vexc": vexc, **sensor,
              "sensor_c_arm": sensor["c_arm"],
              "sensor_c_parasitic_p": sensor["c_parasitic"],
              "sensor_c_parasitic_n": sensor["c_parasitic"],
              "v_cm_p": v_cm_p, "v_cm_n": v_cm_n,
              "ctop_p": ctop_p * 1e-12, "ctop_n": ctop_n * 1e-12}
    for bit, (weight_p, weight_n) in enumerate(zip(weights_p, weights_n)):
        values[f"w_p{bit}"] = weight_p
        values[f"w_n{bit}"] = weight_n

    offsets = spicelog.require(offset_values, list(OFFSET_FIGURES.values()), "the offset run")
    for point, offset in zip(OFFSET_FIGURES, offsets):
        values[f"offset_{point}"] = offset * 1e-3

    kick_pos, kick_neg = spicelog.require(kick_values, ["kick_pos_mv", "kick_neg_mv"],
                                          "the kickback run")
    values["kick_pos"] = kick_pos * 1e-3
    values["kick_neg"] = kick_neg * 1e-3
    values["kick_imbalance"] = deck_parameter(kick_text, "d_c", "the kickback bench")
    return values


def coarse_offset(text):
    """The offset deck with fewer search steps; a missing step line fails."""
    for old, new in COARSE_OFFSET.items():
        if text.count(old) != 1:
            raise ValueError(f"the offset bench has no single line {old.strip()!r}")
        text = text.replace(old, new)
    return text


def parameter_text(values):
    return "".join(f"{name} {value:.9e}\n" for name, value in values.items())


def measure(header, netlist, root, folder, weight_bench=WEIGHT_BENCH, inl_only=False):
    """Runs a weight bench, the offset and the kickback bench at this corner
    and sample. For the INL alone the kick is left at zero and the offset
    searched coarsely."""
    with open(netlist) as cells:
        defined = subcircuits(cells.read())
    texts, figures = {}, {}
    for bench in (weight_bench, *COMPARATOR_BENCHES):
        with open(os.path.join(root, f"benches/{bench}.sp")) as handle:
            texts[bench] = handle.read()
        if bench == "kickback" and inl_only:
            figures[bench] = {"kick_pos_mv": 0.0, "kick_neg_mv": 0.0}
            continue
        text = texts[bench]
        if bench == "offset" and inl_only:
            text = coarse_offset(text)
        deck = signoff_deck(text, header, netlist, root, defined)
        figures[bench] = run_ngspice(os.path.join(folder, bench), bench, deck)
    values = parameters(figures[weight_bench], figures["offset"], figures["kickback"],
                        texts[weight_bench], texts["kickback"], weight_bench)
    path = os.path.join(folder, PARAMETER_FILE)
    with open(path, "w") as handle:
        handle.write(parameter_text(values))
    return values, path, figures


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
def run_model(root, folder, parameter_path, arguments, name):
    model = os.path.join(root, MODEL)
    if not os.path.isfile(model):
        raise RuntimeError(f"{model} is missing; run make model")
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["vvp", "-n", model, f"+parameters={parameter_path}",
                                 *arguments], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise RuntimeError(f"the model run {name} failed; see {log_path}")


def transition_levels(root, folder, parameter_path):
    """Levels in fF of every code, noise off."""
    folder, parameter_path = os.path.abspath(folder), os.path.abspath(parameter_path)
    path = os.path.join(folder, TRANSITION_FILE)
    run_model(root, folder, parameter_path, ["+noise_uv=0", f"+transitions={path}"],
              "transitions")
    with open(path) as handle:
        return linearity.read_levels(handle.read(), path)


def transfer(root, folder, parameter_path, weights_p, weights_n, v_cm, vexc, c_a):
    """Every level of the model in fF, the ideal comparator's on the same
    weights, the ideal step in fF and e(k) in LSB, noise off."""
    ideal = [level * 1e15 for level in
             dac.transition_levels(weights_p, weights_n, v_cm, vexc, c_a)]
    step = dac.step(weights_p, weights_n, v_cm, vexc) * 1e15
    levels = transition_levels(root, folder, parameter_path)
    return levels, ideal, step, linearity.transfer_errors(levels, ideal, step)


def model_codes(root, folder, parameter_path, imbalances_ff):
    """Codes of the model for imbalances in fF, in order, noise off."""
    folder, parameter_path = os.path.abspath(folder), os.path.abspath(parameter_path)
    source = os.path.join(folder, "imbalances.txt")
    path = os.path.join(folder, "model_codes.txt")
    with open(source, "w") as handle:
        handle.write("".join(f"{value:.6f}\n" for value in imbalances_ff))
    run_model(root, folder, parameter_path,
              ["+noise_uv=0", f"+imbalances={source}", f"+codes={path}"], "codes")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != len(imbalances_ff) or any(len(row) != 2 for row in rows):
        raise RuntimeError(f"{path} does not give one code for each imbalance")
    return [int(row[1]) for row in rows]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        root = os.getcwd()
        values, parameter_path, _ = measure(header, netlist, root, folder, inl_only=True)
        levels = transition_levels(root, folder, parameter_path)
        step, inl, dnl = linearity.endpoint(levels)
        missing = linearity.missing_codes(dnl)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"step_ff = {step:.5f}")
    print(f"first_level_ff = {levels[0]:.4f}")
    print(f"last_level_ff = {levels[-1]:.4f}")
    print(f"inl_worst_lsb = {linearity.worst(inl):.4f}")
    print(f"dnl_worst_lsb = {linearity.worst(dnl):.4f}")
    print(f"missing_codes = {len(missing)}")
    for bit in range(9, -1, -1):
        print(f"w_p{bit}_ff = {values[f'w_p{bit}'] * 1e15:.5f}")
        print(f"w_n{bit}_ff = {values[f'w_n{bit}'] * 1e15:.5f}")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(linearity.worst(inl)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
