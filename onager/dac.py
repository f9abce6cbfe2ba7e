# ============================================================================
# dac.py                   DAC weights, plate gain and ideal SAR codes
# ============================================================================
"""Charge balance of the split DAC on the sensor's top plates.

A trial is kept when V(TOP_P) > V(TOP_N).  With per-side weights w_i (the
charge that bit i's bottom plate delivers into a plate held at V_CM, per volt
of bottom-plate step) and D = sum w_i (k_i - r_i) taken from the reset code r,
charge conservation on both plates gives, to first order in dC / C_T,

    sign(V_P - V_N) = sign( 2 dC (1 - V_CM/VEXC) - (D_P + D_N)
                            + (D_P - D_N) dC V_CM / (VEXC C_A) )

which is exact for equal weights on both sides.
"""

import math

BITS = 10
RESET_CODE = 512
CODES = 1 << BITS


def code_bits(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def _check_weights(weights):
    if len(weights) != BITS:
        raise ValueError(f"expected {BITS} weights, got {len(weights)}")
    for weight in weights:
        if not math.isfinite(weight) or weight <= 0:
            raise ValueError(f"weight {weight!r} is not a positive capacitance")


def dac_charge(weights, code):
    """D(code) in farads: charge moved onto one plate, per volt of VEXC."""
    _check_weights(weights)
    reset = code_bits(RESET_CODE)
    return sum(w * (k - r) for w, k, r in zip(weights, code_bits(code), reset))


def _gain(v_cm, vexc):
    if not 0 < v_cm < vexc:
        raise ValueError(f"V_CM {v_cm} V is not between 0 and VEXC {vexc} V")
    return 1.0 - v_cm / vexc


def keep(weights_p, weights_n, code, dc, v_cm, vexc, c_a):
    """True when an ideal comparator keeps the trial code."""
    d_p = dac_charge(weights_p, code)
    d_n = dac_charge(weights_n, code)
    margin = (2.0 * dc * _gain(v_cm, vexc) - (d_p + d_n)
              + (d_p - d_n) * dc * v_cm / (vexc * c_a))
    return margin > 0


def threshold(weights_p, weights_n, code, v_cm, vexc, c_a):
    """Imbalance above which an ideal comparator keeps the trial code; the
    margin of keep() is linear in dC."""
    d_p = dac_charge(weights_p, code)
    d_n = dac_charge(weights_n, code)
    slope = 2.0 * _gain(v_cm, vexc) + (d_p - d_n) * v_cm / (vexc * c_a)
    if not slope > 0:
        raise ValueError(f"the margin of code {code} does not rise with dC")
    return (d_p + d_n) / slope


def transition_levels(weights_p, weights_n, v_cm, vexc, c_a):
    """Level k in farads for k = 1 to 1023: the least imbalance that a SAR
    with an ideal comparator codes to k or more; index 0 is code 1."""
    thresholds = {}

    def level_of(trial):
        if trial not in thresholds:
            thresholds[trial] = threshold(weights_p, weights_n, trial, v_cm, vexc, c_a)
        return thresholds[trial]

    # The code reaches k when every trial of a 1 of k is kept and then either
    # the path ends at k or a trial of a 0 of k is kept as well.
    levels = []
    for code in range(1, CODES):
        kept = -math.inf
        least = math.inf
        for bit in reversed(range(BITS)):
            trial = (code >> (bit + 1) << (bit + 1)) | (1 << bit)
            if (code >> bit) & 1:
                kept = max(kept, level_of(trial))
            else:
                least = min(least, max(kept, level_of(trial)))
        levels.append(min(least, kept))
    return levels


def ideal_code(weights_p, weights_n, dc, v_cm, vexc, c_a):
    """Code of a SAR with an ideal comparator on these weights."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if keep(weights_p, weights_n, trial, dc, v_cm, vexc, c_a):
            code = trial
    return code


def balance_imbalance(weights_p, weights_n, code, v_cm, vexc):
    """Imbalance dC that the DAC balances exactly at this code."""
    total = dac_charge(weights_p, code) + dac_charge(weights_n, code)
    return total / (2.0 * _gain(v_cm, vexc))


def step(weights_p, weights_n, v_cm, vexc):
    """Mean imbalance per code over the whole code range."""
    low = balance_imbalance(weights_p, weights_n, 0, v_cm, vexc)
    high = balance_imbalance(weights_p, weights_n, CODES - 1, v_cm, vexc)
    return (high - low) / (CODES - 1)


def span(weights_p, weights_n, v_cm, vexc):
    """Smallest imbalance magnitude at either end of the code range."""
    low = balance_imbalance(weights_p, weights_n, 0, v_cm, vexc)
    high = balance_imbalance(weights_p, weights_n, CODES - 1, v_cm, vexc)
    return min(-low, high)


def unclipped_code(weights_p, weights_n, dc, v_cm, vexc):
    """Real-valued code on the mean step, past either end of the range."""
    return RESET_CODE + dc / step(weights_p, weights_n, v_cm, vexc)
