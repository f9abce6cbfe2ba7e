# ============================================================================
# test_linearity.py        endpoint INL and DNL of transition levels
# ============================================================================
import pytest

from onager import linearity

STEP_FF = 0.98


def ideal_levels(step=STEP_FF, first=-500.0):
    return [first + step * index for index in range(1023)]


def test_ideal_levels_have_no_error():
    step, inl, dnl = linearity.endpoint(ideal_levels())
    assert step == pytest.approx(STEP_FF)
    assert max(map(abs, inl)) < 1e-9
    assert max(map(abs, dnl)) < 1e-9


def test_gain_and_offset_drop_out():
    levels = [1.1 * level + 37.0 for level in ideal_levels()]
    _, inl, dnl = linearity.endpoint(levels)
    assert max(map(abs, inl)) < 1e-9
    assert max(map(abs, dnl)) < 1e-9


def test_one_level_a_step_high_is_one_lsb_and_a_missing_code():
    levels = ideal_levels()
    levels[511] += STEP_FF                      # transition to code 512
    step, inl, dnl = linearity.endpoint(levels)
    assert inl[511] == pytest.approx(1.0)
    assert dnl[510] == pytest.approx(1.0)       # code 511 twice as wide
    assert dnl[511] == pytest.approx(-1.0)      # code 512 never reached
    assert linearity.missing_codes(dnl) == [512]


def test_a_level_low_gives_negative_inl():
    levels = ideal_levels()
    levels[300] -= 0.25 * STEP_FF
    _, inl, _ = linearity.endpoint(levels)
    assert linearity.worst(inl) == pytest.approx(-0.25)


def test_worst_keeps_sign_in_either_order():
    assert linearity.worst([0.3, -0.8]) == -0.8
    assert linearity.worst([-0.8, 0.3]) == -0.8
    assert linearity.worst([0.9, -0.2]) == 0.9
    assert linearity.worst([-0.2, 0.9]) == 0.9


def test_levels_read_in_any_order():
    text = "".join(f"{code} {level:.6f}\n"
                   for code, level in reversed(list(enumerate(ideal_levels(), start=1))))
    assert linearity.read_levels(text) == pytest.approx(ideal_levels())


def test_missing_level_fails():
    lines = [f"{code} {level:.6f}" for code, level in enumerate(ideal_levels(), start=1)]
    del lines[40]
    with pytest.raises(ValueError, match="lacks 1 levels, the first for code 41"):
        linearity.read_levels("\n".join(lines))


def test_garbled_or_repeated_line_fails():
    lines = [f"{code} {level:.6f}" for code, level in enumerate(ideal_levels(), start=1)]
    with pytest.raises(ValueError, match="not 'code level'"):
        linearity.read_levels("\n".join(lines[:5] + ["6 nan"] + lines[6:]))
    with pytest.raises(ValueError, match="not 'code level'"):
        linearity.read_levels("\n".join(lines[:5] + ["6 -495.1 x"] + lines[6:]))
    with pytest.raises(ValueError, match="code 3 twice"):
        linearity.read_levels("\n".join(lines + ["3 1.0"]))
    with pytest.raises(ValueError, match="names code 1024"):
        linearity.read_levels("\n".join(lines + ["1024 600.0"]))


def test_reversed_levels_fail():
    with pytest.raises(ValueError, match="below the first"):
        linearity.endpoint(list(reversed(ideal_levels())))


# ----------------------------------------------------------------------------
# Transfer error against an ideal comparator
# ----------------------------------------------------------------------------
def test_gain_and_offset_stay_in_the_transfer_error():
    ideal = ideal_levels()
    levels = [level * 1.002 + 0.5 * STEP_FF for level in ideal]
    errors = linearity.transfer_errors(levels, ideal, STEP_FF)
    # 0.2 % of the 500 fF below zero at level 1 is 1.0204 LSB, of the
    # 501.56 fF at level 1023 1.0236 LSB
    assert errors[0] == pytest.approx(0.5 - 1.0204, abs=1e-4)
    assert errors[-1] == pytest.approx(0.5 + 1.0236, abs=1e-4)
    extremes = linearity.error_extremes(errors)
    assert extremes["positive"] == (1023, pytest.approx(errors[-1]))
    assert extremes["negative"] == (1, pytest.approx(errors[0]))
    assert extremes["worst"] == (1023, pytest.approx(errors[-1]))


def test_extremes_in_either_order():
    for errors, worst in (([0.3, -0.8, 0.5], (2, -0.8)), ([0.5, -0.8, 0.3], (2, -0.8)),
                          ([0.9, -0.2, 0.1], (1, 0.9)), ([0.1, -0.2, 0.9], (3, 0.9))):
        extremes = linearity.error_extremes(errors)
        assert extremes["worst"] == worst
        assert extremes["positive"][1] == max(errors)
        assert extremes["negative"][1] == min(errors)


def test_extremes_only_among_the_codes_given():
    errors = [5.0, 0.2, -0.1, -4.0]
    extremes = linearity.error_extremes(errors, [2, 3])
    assert extremes["positive"] == (2, 0.2)
    assert extremes["negative"] == (3, -0.1)
    with pytest.raises(ValueError, match="no codes"):
        linearity.error_extremes(errors, [])


def test_short_or_garbled_transfer_input_fails():
    ideal = ideal_levels()
    with pytest.raises(ValueError, match="1023 model levels, got 1022"):
        linearity.transfer_errors(ideal[:-1], ideal, STEP_FF)
    with pytest.raises(ValueError, match="ideal levels"):
        linearity.transfer_errors(ideal, ideal[:-1], STEP_FF)
    with pytest.raises(ValueError, match="not all finite"):
        linearity.transfer_errors(ideal[:5] + [float("nan")] + ideal[6:], ideal, STEP_FF)
    with pytest.raises(ValueError, match="ideal step"):
        linearity.transfer_errors(ideal, ideal, 0.0)
