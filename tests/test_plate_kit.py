# ============================================================================
# test_plate_kit.py        plate-to-plate term dropped from the extraction
# ============================================================================
import pytest

from onager import plate_kit

EXTRACTED = """* plate, extracted by Magic
.subckt plate TOP RST VSS
X0 TOP b9 sky130_fd_pr__cap_mim_m3_1 l=2.71 w=2.71
X1 bridge TOP sky130_fd_pr__cap_mim_m3_1 l=2.74 w=2.735
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.71 w=2.71
C0 TOP b9 1.0f
C1 b9 TOP 0.5f
C2 TOP bridge 2.5e-16
C3 TOP VSS 2f
C4 VSS VSS 1f
.ends
.subckt other TOP b9
C5 TOP b9 7f
.ends
"""


def test_only_the_capacitors_between_mim_plates_go():
    text, removed = plate_kit.without_plate_term(EXTRACTED)
    assert removed == pytest.approx(1.75e-15)
    lines = text.splitlines()
    assert "C3 TOP VSS 2f" in lines and "C4 VSS VSS 1f" in lines
    assert "C5 TOP b9 7f" in lines
    assert not any(line.split()[0] in ("C0", "C1", "C2") for line in lines if line.split())
    assert sum(line.startswith("X") for line in lines) == 3


def test_a_schematic_plate_fails():
    schematic = EXTRACTED.replace("C0 TOP b9 1.0f\nC1 b9 TOP 0.5f\nC2 TOP bridge 2.5e-16\n", "")
    with pytest.raises(ValueError, match="no extracted capacitance"):
        plate_kit.without_plate_term(schematic)


def test_a_missing_plate_fails():
    with pytest.raises(ValueError, match="no subcircuit plate"):
        plate_kit.without_plate_term(".subckt other a b\n.ends\n")
