# ============================================================================
# test_datasheet.py        transfer figures of the datasheet
# ============================================================================
import pytest

from onager import datasheet


def levels(step=1.0, offset=0.0):
    """Level k at the lower edge of code k, code 512 centred on the offset."""
    return [offset + (code - 512 - 0.5) * step for code in range(1, 1024)]


def test_offset_is_the_centre_of_the_reset_code():
    assert datasheet.offset_ff(levels()) == pytest.approx(0.0)
    assert datasheet.offset_ff(levels(offset=2.0)) == pytest.approx(2.0)
    assert datasheet.offset_ff(levels(offset=-3.5, step=1.1)) == pytest.approx(-3.5)


def test_ideal_converter_reads_without_error():
    gain, before, after = datasheet.calibration(levels())
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert before == pytest.approx(0.0, abs=1e-9)
    assert after == pytest.approx(0.0, abs=0.01)


def test_gain_error_is_removed_by_the_calibration():
    gain, before, after = datasheet.calibration(levels(step=1.1))
    assert gain == pytest.approx(1 / 1.1, rel=0.01)
    # the farthest code centre inside 400 fF is 363 codes out: 36.3 fF off
    assert before == pytest.approx(36.3, abs=0.2)
    assert after < 0.6


def test_offset_is_removed_by_the_calibration():
    _, before, after = datasheet.calibration(levels(offset=-3.0))
    assert before == pytest.approx(3.0, abs=1e-6)
    assert after < 0.51


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(ValueError, match="run make datasheet"):
        datasheet.levels_at(str(tmp_path), "tt")
    with pytest.raises(ValueError, match="run make datasheet"):
        datasheet.row_values(str(tmp_path), "noise", "noise")
