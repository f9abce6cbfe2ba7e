# ============================================================================
# dac_figures.py           step and range from the dac bench
# ============================================================================
"""Reads run.log of the dac bench and prints step_ff and range_ff."""

import os
import sys

from onager import dac, spicelog


def weight_names(side):
    return [f"w_{side}{bit}_ff" for bit in range(dac.BITS)]


def read_bench(values, source="the dac bench"):
    """Weights of both sides in farads, V_CM and VEXC in volts."""
    weights_p = [w * 1e-15 for w in spicelog.require(values, weight_names("p"), source)]
    weights_n = [w * 1e-15 for w in spicelog.require(values, weight_names("n"), source)]
    v_cm, vexc = spicelog.require(values, ["v_cm", "vexc"], source)
    return weights_p, weights_n, v_cm, vexc


def step_and_range(values, source="the dac bench"):
    weights_p, weights_n, v_cm, vexc = read_bench(values, source)
    return (dac.step(weights_p, weights_n, v_cm, vexc) * 1e15,
            dac.span(weights_p, weights_n, v_cm, vexc) * 1e15)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            values = spicelog.figures(log.read())
        step_ff, range_ff = step_and_range(values, path)
    except (OSError, ValueError) as error:
        print(f"dac_figures: {error}", file=sys.stderr)
        return 1
    print(f"step_ff = {step_ff:.5f}")
    print(f"range_ff = {range_ff:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
