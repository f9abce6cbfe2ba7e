# ============================================================================
# conftest.py              shared fixtures of the project's tests
# ============================================================================
import pytest


@pytest.fixture
def project_root(tmp_path):
    """A project folder with the upper netlists of the comparator and the plate."""
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/comparator.spice").write_text(".subckt comparator a b\n.ends\n")
    (tmp_path / "netlist/comparator_wells.spice").write_text(".SUBCKT comparator_wells a b\n.ends\n")
    (tmp_path / "netlist/plate.spice").write_text(".subckt plate a b\n.ends\n")
    return str(tmp_path)
