# ============================================================================
# test_dac.py              charge balance and ideal codes of the DAC
# ============================================================================
import pytest

from onager import dac

UNIT = 16e-15
IDEAL = [UNIT * 2.0 ** (bit - 5) for bit in range(dac.BITS)]
VEXC = 1.8
C_A = 1e-12


def test_code_bits_order():
    assert dac.code_bits(512) == [0] * 9 + [1]
    assert dac.code_bits(1) == [1] + [0] * 9
    with pytest.raises(ValueError):
        dac.code_bits(1024)


def test_reset_code_moves_no_charge():
    assert dac.dac_charge(IDEAL, 512) == 0.0
    assert dac.dac_charge(IDEAL, 513) == pytest.approx(UNIT / 32)
    assert dac.dac_charge(IDEAL, 0) == pytest.approx(-16 * UNIT)


def test_ideal_code_known_answer():
    # half of VEXC at the plates: one code is one femtofarad of imbalance
    v_cm = VEXC / 2
    assert dac.ideal_code(IDEAL, IDEAL, 100.5e-15, v_cm, VEXC, C_A) == 612
    assert dac.ideal_code(IDEAL, IDEAL, -100.5e-15, v_cm, VEXC, C_A) == 411
    assert dac.ideal_code(IDEAL, IDEAL, 0.5e-15, v_cm, VEXC, C_A) == 512


def test_ideal_code_follows_plate_gain():
    # V_CM at a third of VEXC leaves two thirds of the charge as signal
    v_cm = VEXC / 3
    assert dac.ideal_code(IDEAL, IDEAL, 90.2e-15, v_cm, VEXC, C_A) == 512 + 120


def test_ideal_code_clips():
    v_cm = VEXC / 2
    assert dac.ideal_code(IDEAL, IDEAL, 600e-15, v_cm, VEXC, C_A) == 1023
    assert dac.ideal_code(IDEAL, IDEAL, -600e-15, v_cm, VEXC, C_A) == 0
    assert dac.unclipped_code(IDEAL, IDEAL, 600e-15, v_cm, VEXC) == pytest.approx(1112)


def test_unequal_sides_shift_the_code():
    heavy = list(IDEAL)
    heavy[9] *= 1.01
    v_cm = VEXC / 2
    # below 512 a 1 % heavier P-side MSB lowers D_P by 2.56 fF
    assert dac.ideal_code(IDEAL, IDEAL, -200.5e-15, v_cm, VEXC, C_A) == 311
    assert dac.ideal_code(heavy, IDEAL, -200.5e-15, v_cm, VEXC, C_A) == 314


def test_second_order_term_sign():
    heavy = list(IDEAL)
    heavy[9] *= 1.01
    v_cm = VEXC / 2
    # first order leaves code 315 short by 0.14 fF; the cross term of
    # about 0.26 fF decides, with opposite signs for swapped sides
    assert dac.ideal_code(heavy, IDEAL, -199.7e-15, v_cm, VEXC, C_A) == 315
    assert dac.ideal_code(IDEAL, heavy, -199.7e-15, v_cm, VEXC, C_A) == 314


def test_step_and_span():
    v_cm = VEXC / 2
    assert dac.step(IDEAL, IDEAL, v_cm, VEXC) == pytest.approx(1e-15)
    assert dac.span(IDEAL, IDEAL, v_cm, VEXC) == pytest.approx(511e-15)


def test_span_takes_the_smaller_end_either_way():
    v_cm = VEXC / 2
    light_msb = list(IDEAL)
    light_msb[9] *= 0.98
    heavy_msb = list(IDEAL)
    heavy_msb[9] *= 1.02
    # the low end is -w9, the high end the sum of the other weights
    assert dac.span(light_msb, light_msb, v_cm, VEXC) == pytest.approx(0.98 * 512e-15)
    assert dac.span(heavy_msb, heavy_msb, v_cm, VEXC) == pytest.approx(511e-15)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        dac.dac_charge(IDEAL[:9], 512)
    with pytest.raises(ValueError):
        dac.dac_charge(IDEAL[:9] + [float("nan")], 512)
    with pytest.raises(ValueError):
        dac.step(IDEAL, IDEAL, 2.0, VEXC)
    with pytest.raises(ValueError):
        dac.step(IDEAL, IDEAL, 0.0, VEXC)


def test_transition_levels_of_a_binary_dac():
    # half of VEXC at the plates: level k lies k - 512 fF from balance
    levels = dac.transition_levels(IDEAL, IDEAL, VEXC / 2, VEXC, C_A)
    assert len(levels) == 1023
    for code in (1, 300, 512, 513, 1023):
        assert levels[code - 1] == pytest.approx((code - 512) * 1e-15, abs=1e-21)


def test_transition_levels_agree_with_ideal_codes_on_mismatch():
    heavy = [weight * (1 + 0.013 * ((bit * 7) % 5 - 2)) for bit, weight in enumerate(IDEAL)]
    v_cm = 0.865
    levels = dac.transition_levels(heavy, IDEAL, v_cm, VEXC, C_A)
    assert any(upper <= lower for lower, upper in zip(levels, levels[1:]))
    for code, level in enumerate(levels, start=1):
        assert dac.ideal_code(heavy, IDEAL, level + 1e-21, v_cm, VEXC, C_A) >= code
        assert dac.ideal_code(heavy, IDEAL, level - 1e-21, v_cm, VEXC, C_A) < code


def test_transition_levels_follow_the_second_order_term():
    heavy = list(IDEAL)
    heavy[9] *= 1.01
    levels = dac.transition_levels(heavy, IDEAL, VEXC / 2, VEXC, C_A)
    swapped = dac.transition_levels(IDEAL, heavy, VEXC / 2, VEXC, C_A)
    # code 315 of test_second_order_term_sign lies between -199.7 fF on the
    # heavy P side and above it on the heavy N side
    assert levels[314] < -199.7e-15 < swapped[314]


def test_transition_levels_with_bad_weights_fail():
    with pytest.raises(ValueError):
        dac.transition_levels(IDEAL[:9], IDEAL, VEXC / 2, VEXC, C_A)
    with pytest.raises(ValueError):
        dac.transition_levels(IDEAL, IDEAL, VEXC, VEXC, C_A)
