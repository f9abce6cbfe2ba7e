# ============================================================================
# test_model.py            model parameters and the real-number model
# ============================================================================
import shutil
from pathlib import Path

import pytest

from onager import dac, linearity, model
from onager.decks import deck_parameter

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "tests" / "cases" / "model_parameters_binary.txt"
UNIT = 16.35e-15
V_CM = 0.865
VEXC = 1.8

DAC_DECK = "* dac\n.param c_arm  = 1p\n.param c_par  = 0.5p\n"
KICK_DECK = "* kick\n.param c_arm    = 1p\n.param c_par    = 0.5p\n.param d_c      = 500f\n"


# ----------------------------------------------------------------------------
# Parameters from bench figures
# ----------------------------------------------------------------------------
def dac_values():
    values = {"v_cm": 0.8657, "vexc": VEXC, "v_cm_p": 0.8655, "v_cm_n": 0.8659,
              "ctop_p_pf": 2.091, "ctop_n_pf": 2.090}
    for bit in range(dac.BITS):
        values[f"w_p{bit}_ff"] = 16.35 * 2.0 ** (bit - 5)
        values[f"w_n{bit}_ff"] = 16.36 * 2.0 ** (bit - 5)
    return values


OFFSET_VALUES = {"offset_0p7_mv": -0.2, "offset_0p8_mv": -0.1, "offset_mv": 0.05,
                 "offset_1p0_mv": 0.1, "offset_1p1_mv": 0.3}
KICK_VALUES = {"kick_pos_mv": -2.0, "kick_neg_mv": 1.5}


def test_parameters_in_si_units():
    values = model.parameters(dac_values(), OFFSET_VALUES, KICK_VALUES, DAC_DECK, KICK_DECK)
    assert values["w_p9"] == pytest.approx(261.6e-15)
    assert values["w_n0"] == pytest.approx(16.36e-15 / 32)
    assert values["ctop_p"] == pytest.approx(2.091e-12)
    assert values["v_cm_n"] == pytest.approx(0.8659)
    assert values["offset_0p9"] == pytest.approx(0.05e-3)
    assert values["offset_1p1"] == pytest.approx(0.3e-3)
    assert values["kick_pos"] == pytest.approx(-2.0e-3)
    assert values["kick_neg"] == pytest.approx(1.5e-3)
    assert values["kick_imbalance"] == pytest.approx(500e-15)
    assert values["c_arm"] == pytest.approx(1e-12)
    assert values["c_parasitic"] == pytest.approx(0.5e-12)
    assert values["sensor_c_parasitic_n"] == pytest.approx(0.5e-12)


def test_missing_figure_fails():
    values = dac_values()
    del values["w_p4_ff"]
    with pytest.raises(ValueError, match="w_p4_ff"):
        model.parameters(values, OFFSET_VALUES, KICK_VALUES, DAC_DECK, KICK_DECK)
    with pytest.raises(ValueError, match="offset_1p0_mv"):
        model.parameters(dac_values(), {"offset_mv": 0.0}, KICK_VALUES, DAC_DECK, KICK_DECK)


def test_benches_with_different_sensors_fail():
    other = KICK_DECK.replace("0.5p", "0.4p")
    with pytest.raises(ValueError, match="differ in c_par"):
        model.parameters(dac_values(), OFFSET_VALUES, KICK_VALUES, DAC_DECK, other)


def test_weight_run_is_named_in_errors():
    values = dac_values()
    del values["ctop_n_pf"]
    with pytest.raises(ValueError, match="the weights run has no figure ctop_n_pf"):
        model.parameters(values, OFFSET_VALUES, KICK_VALUES, DAC_DECK, KICK_DECK)
    with pytest.raises(ValueError, match="the dac run has no figure ctop_n_pf"):
        model.parameters(values, OFFSET_VALUES, KICK_VALUES, DAC_DECK, KICK_DECK, "dac")


def test_weights_bench_holds_the_dac_bench_sensor_and_steps():
    benches = {name: (ROOT / "benches" / f"{name}.sp").read_text()
               for name in ("weights", "dac", "kickback")}
    for name in ("c_arm", "c_par"):
        values = {deck_parameter(text, name) for text in benches.values()}
        assert len(values) == 1, name
    assert deck_parameter(benches["weights"], "dvstep") == deck_parameter(benches["dac"], "dvstep")
    hold = [line.split() for text in (benches["weights"], benches["dac"])
            for line in text.splitlines() if line.startswith(".param vhold")]
    assert len(hold) == 2 and hold[0] == hold[1]


def test_kick_is_measured_inside_the_range_and_quoted_at_500_ff():
    text = (ROOT / "benches" / "kickback.sp").read_text()
    # 435.7 fF is the range at ff_hot, the smallest over the corners
    assert deck_parameter(text, "d_c") < 435e-15
    assert deck_parameter(text, "d_report") == pytest.approx(500e-15)
    values = model.parameters(dac_values(), OFFSET_VALUES, KICK_VALUES, DAC_DECK, text)
    assert values["kick_imbalance"] == deck_parameter(text, "d_c")


def test_parameter_file_round_trip():
    values = model.parameters(dac_values(), OFFSET_VALUES, KICK_VALUES, DAC_DECK, KICK_DECK)
    lines = model.parameter_text(values).splitlines()
    read = {name: float(value) for name, value in (line.split() for line in lines)}
    assert read == pytest.approx(values)


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------
@pytest.fixture
def built():
    assert (ROOT / model.MODEL).is_file(), "build/model/model_tb.vvp is missing: run make model"


def parameter_file(tmp_path, changes):
    text = BINARY.read_text()
    lines = []
    for line in text.splitlines():
        name = line.split()[0]
        lines.append(f"{name} {changes[name]:.9e}" if name in changes else line)
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def binary_weights():
    return [UNIT * 2.0 ** (bit - 5) for bit in range(dac.BITS)]


@pytest.mark.usefixtures("built")
def test_binary_dac_levels_match_the_charge_balance(tmp_path):
    levels = model.transition_levels(str(ROOT), str(tmp_path), str(BINARY))
    weights = binary_weights()
    for code in (1, 256, 511, 512, 513, 767, 1023):
        expected = dac.balance_imbalance(weights, weights, code, V_CM, VEXC) * 1e15
        assert levels[code - 1] == pytest.approx(expected, abs=0.003)
    step, inl, dnl = linearity.endpoint(levels)
    assert step == pytest.approx(dac.step(weights, weights, V_CM, VEXC) * 1e15, rel=1e-4)
    assert max(map(abs, inl)) < 0.01


@pytest.mark.usefixtures("built")
def test_heavy_msb_widens_the_code_below_reset(tmp_path):
    # Bit 9 half a side unit heavy on each side, one differential LSB in all,
    # moves every level below the reset code down by 1 LSB, so code 511
    # (the last below it) is 2 LSB wide.
    lsb = UNIT / 32
    heavy = {"w_p9": 16 * UNIT + lsb, "w_n9": 16 * UNIT + lsb}
    levels = model.transition_levels(str(ROOT), str(tmp_path), parameter_file(tmp_path, heavy))
    _, inl, dnl = linearity.endpoint(levels)
    assert dnl[510] == pytest.approx(1.0, abs=0.02)
    assert linearity.worst(dnl) == pytest.approx(1.0, abs=0.02)
    assert inl[510] == pytest.approx(-0.5, abs=0.02)
    assert inl[511] == pytest.approx(0.5, abs=0.02)


@pytest.mark.usefixtures("built")
def test_offset_and_kick_move_codes_with_their_signs(tmp_path):
    lsb_v = VEXC * (UNIT / 16) / 2.09e-12
    imbalances = [0.4, 300.4, -300.4]
    plain = model.model_codes(str(ROOT), str(tmp_path), str(BINARY), imbalances)
    assert plain == [dac.ideal_code(binary_weights(), binary_weights(), dc * 1e-15, V_CM, VEXC, 1e-12)
                     for dc in imbalances]

    # a positive offset asks more of V(TOP_P), so codes fall by about 4 LSB
    offsets = {f"offset_{point}": 4 * lsb_v for point in ("0p7", "0p8", "0p9", "1p0", "1p1")}
    shifted = model.model_codes(str(ROOT), str(tmp_path), parameter_file(tmp_path, offsets),
                                imbalances)
    assert [a - b for a, b in zip(shifted, plain)] == pytest.approx([-4, -4, -4], abs=1)

    # an odd kick that lowers V(TOP_P) - V(TOP_N) at +500 fF scales with dC
    kick = {"kick_pos": -5 * lsb_v, "kick_neg": 5 * lsb_v}
    kicked = model.model_codes(str(ROOT), str(tmp_path), parameter_file(tmp_path, kick),
                               imbalances)
    assert [a - b for a, b in zip(kicked, plain)] == pytest.approx([0, -3, 3], abs=1)


@pytest.mark.usefixtures("built")
def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(line + "\n" for line in BINARY.read_text().splitlines()
                            if not line.startswith("kick_neg")))
    with pytest.raises(RuntimeError, match="model run codes failed"):
        model.model_codes(str(ROOT), str(tmp_path), str(path), [0.0])


# ----------------------------------------------------------------------------
# Transfer error of the whole range
# ----------------------------------------------------------------------------
C_T = 2.09e-12


def implied_error(level_ff, offset, kick_odd, kick_imbalance, step_ff):
    """e(k) of a constant offset and an odd kick on equal weights: the plate
    pair turns dC - T_ideal into 2 C_T (VEXC - V_CM) / (C_T^2 - dC^2) volts."""
    dc = level_ff * 1e-15
    volts = offset + kick_odd * dc / kick_imbalance
    return volts * (C_T ** 2 - dc ** 2) / (2 * C_T * (VEXC - V_CM)) * 1e15 / step_ff


@pytest.mark.usefixtures("built")
def test_gain_and_offset_give_the_transfer_error_they_imply(tmp_path):
    # the kick lowers V(TOP_P) - V(TOP_N) by 1.5 mV at +500 fF, a gain error,
    # so e(k) runs from about -1.18 LSB at code 1 to +2.04 LSB at code 1023
    offset, kick = 0.4e-3, 1.5e-3
    changes = {f"offset_{point}": offset for point in ("0p7", "0p8", "0p9", "1p0", "1p1")}
    changes.update({"kick_pos": -kick, "kick_neg": kick})
    weights = binary_weights()
    levels, ideal, step, errors = model.transfer(
        str(ROOT), str(tmp_path), parameter_file(tmp_path, changes),
        weights, weights, V_CM, VEXC, 1e-12)
    assert step == pytest.approx(0.98362, abs=1e-5)
    for code in range(1, 1024, 17):
        expected = implied_error(levels[code - 1], offset, kick, 500e-15, step)
        assert errors[code - 1] == pytest.approx(expected, abs=0.01)
    extremes = linearity.error_extremes(errors)
    assert extremes["positive"][0] == 1023
    assert extremes["positive"][1] == pytest.approx(2.035, abs=0.02)
    assert extremes["negative"][0] == 1
    assert extremes["negative"][1] == pytest.approx(-1.178, abs=0.02)
    assert extremes["worst"] == extremes["positive"]


def test_transfer_with_bad_weights_fails_before_the_model_runs(tmp_path):
    weights = binary_weights()
    with pytest.raises(ValueError, match="expected 10 weights"):
        model.transfer(str(ROOT), str(tmp_path), str(BINARY), weights[:9], weights,
                       V_CM, VEXC, 1e-12)


@pytest.mark.usefixtures("built")
def test_transfer_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(line + "\n" for line in BINARY.read_text().splitlines()
                            if not line.startswith("offset_0p9")))
    weights = binary_weights()
    with pytest.raises(RuntimeError, match="model run transitions failed"):
        model.transfer(str(ROOT), str(tmp_path), str(path), weights, weights,
                       V_CM, VEXC, 1e-12)


def test_coarse_offset_deck():
    text = (ROOT / "benches" / "offset.sp").read_text()
    coarse = model.coarse_offset(text)
    assert coarse.count("let steps = 2\n") == 1
    assert coarse.count("let steps = 7\n") == 2
    assert "let steps = 10\n" not in coarse and "let steps = 5\n" not in coarse
    with pytest.raises(ValueError):
        model.coarse_offset(text.replace("  let steps = 5\n", "  let steps = 4\n"))
