# ============================================================================
# test_spicelog.py         figures read from ngspice logs
# ============================================================================
import pytest

from onager import spicelog

LOG = """Note: no compatibility mode selected
v_cm = 8.6500e-01
ctop_pf = 2.0712
w_p9 = 2.6400e-13
Error: measure  w_p8  trig(TARG) : out of interval
w_p9 = 2.6500e-13
label = text
"""


def test_figures_known_values():
    values = spicelog.figures(LOG)
    assert values["v_cm"] == pytest.approx(0.865)
    assert values["ctop_pf"] == pytest.approx(2.0712)
    assert values["w_p9"] == pytest.approx(2.65e-13)
    assert "label" not in values


def test_require_missing_and_nan():
    values = spicelog.figures(LOG + "bad = nan\n")
    assert spicelog.require(values, ["v_cm"]) == [pytest.approx(0.865)]
    with pytest.raises(ValueError, match="w_p8"):
        spicelog.require(values, ["v_cm", "w_p8"])
    with pytest.raises(ValueError, match="non-finite"):
        spicelog.require(values, ["bad"])


def test_empty_log_fails():
    with pytest.raises(ValueError):
        spicelog.require(spicelog.figures(""), ["v_cm"])
