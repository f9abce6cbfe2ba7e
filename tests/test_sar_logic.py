# ============================================================================
# test_sar_logic.py        conversion frame of the SAR logic RTL
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sar_logic.sv"
BENCH = ROOT / "tests" / "cases" / "sar_logic_tb.sv"

FIRST = 0b1001100101     # 613
SECOND = 0b0110011010    # 410
RESET_EDGE = 46          # rising edge of cycle 6 in the third frame
RELEASE_EDGE = 48
LAST_EDGE = 70
PERIOD_NS = 625.0

RESET_VALUES = {"rst_top": 1, "exc_hi": 0, "exc_lo": 0, "comp_clk": 0,
                "code": 512, "code_n": 511, "dout": 0, "done": 0}
FIELDS = ["rst_top", "exc_hi", "exc_lo", "comp_clk", "code", "code_n", "dout", "done"]


# ----------------------------------------------------------------------------
# Reference frame
# ----------------------------------------------------------------------------
def frame_code(cycle, pattern):
    if not 3 <= cycle <= 12:
        return 512
    lowest = 12 - cycle
    code = pattern & ((1023 >> lowest) << lowest)
    if cycle <= 11:
        code |= 1 << (11 - cycle)
    return code


def frame_values(cycle, phase, pattern, dout, first_cycle):
    high = phase == "H"
    code = frame_code(cycle, pattern)
    return {
        "rst_top": int(cycle in (15, 0) or first_cycle),
        "exc_hi": int(2 <= cycle <= 12 or (cycle == 13 and high)),
        "exc_lo": int(cycle in (14, 15, 0) or (cycle == 1 and high)),
        "comp_clk": int((2 <= cycle <= 11 or cycle == 15) and not high),
        "code": code,
        "code_n": code ^ 1023,
        "dout": dout,
        "done": int(cycle == 12),
    }


def parse_sample(words):
    values = words[3:]
    if len(values) != len(FIELDS) or any(re.search(r"[^01]", v) for v in values):
        raise AssertionError(f"unknown or short sample: {' '.join(words)}")
    return int(words[1]), words[2], dict(zip(FIELDS, (int(v, 2) for v in values)))


def check_trace(text):
    """Mismatches of a trace against the frame, and the DOUT of each frame."""
    misses, results = [], []
    rst_n, entry, pattern, frame_pattern, dout = 0, None, None, None, 0
    samples = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "P":
            pattern = int(words[2])
        elif words[0] == "R":
            rst_n = int(words[2])
            if rst_n:
                entry = int(words[1]) + 3
            else:
                entry, dout = None, 0
        elif words[0] == "S":
            edge, phase, seen = parse_sample(words)
            samples += 1
            if entry is None or edge < entry or phase == "A":
                want = RESET_VALUES
            else:
                cycle = (14 + edge - entry) % 16
                if cycle == 3:
                    frame_pattern = pattern
                if cycle == 12:
                    dout = frame_pattern
                    if phase == "H":
                        results.append(seen["dout"])
                want = frame_values(cycle, phase, frame_pattern, dout, edge == entry)
            for name in FIELDS:
                if seen[name] != want[name]:
                    misses.append(f"edge {edge} {phase} {name} {seen[name]} != {want[name]}")
    if samples == 0:
        raise AssertionError("the trace holds no sample")
    return misses, results


# ----------------------------------------------------------------------------
# Icarus run
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    build = tmp_path_factory.mktemp("sar_logic") / "sar_logic_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(
        ["vvp", "-n", str(build), f"+first={FIRST}", f"+second={SECOND}",
         f"+reset_edge={RESET_EDGE}", f"+release_edge={RELEASE_EDGE}",
         f"+last_edge={LAST_EDGE}"],
        check=True, capture_output=True, text=True, timeout=120)
    return run.stdout


def test_frame_cycle_by_cycle(trace):
    misses, results = check_trace(trace)
    assert not misses, "\n".join(misses[:20])
    # first frame after each reset release is a whole conversion
    assert results == [FIRST, SECOND, FIRST]


def test_reset_values(trace):
    samples = [parse_sample(line.split()) for line in trace.splitlines()
               if line.startswith("S ")]
    at_power_up = samples[0]
    in_frame = [s for s in samples if s[1] == "A"]
    assert at_power_up[0] == 0
    assert at_power_up[2] == RESET_VALUES
    assert len(in_frame) == 1 and in_frame[0][2] == RESET_VALUES


def test_release_enters_cycle_14(trace):
    # excitation pull-down returns on the third rising edge after release
    rises = [float(line.split()[1]) for line in trace.splitlines()
             if re.match(r"E \S+ exc_lo 1", line)]
    releases = [int(line.split()[1]) for line in trace.splitlines()
                if re.match(r"R \d+ 1", line)]
    assert len(releases) == 2
    for release in releases:
        entry_ns = PERIOD_NS / 2 + (release + 2) * PERIOD_NS
        assert entry_ns in rises


def test_comparator_clock_edges(trace):
    # every edge of the gated clock lies on a clock edge of the right sense
    pulses = 0
    for line in trace.splitlines():
        if line.startswith("C ") and float(line.split()[1]) > 0:
            time_ns, level = float(line.split()[1]), int(line.split()[2])
            half = round(time_ns / (PERIOD_NS / 2) - 1)
            assert time_ns == pytest.approx((half + 1) * PERIOD_NS / 2, abs=1e-3)
            assert half % 2 == (1 if level else 0), line
            pulses += level
    low_halves = sum(1 for line in trace.splitlines()
                     if line.startswith("S ") and line.split()[2] == "L"
                     and line.split()[6] == "1")
    # ten decisions a frame, plus the grounded-plate decision of cycle 15
    # in each of the five frames that the trace reaches
    assert pulses == low_halves == 10 * 3 + 4 + 5


def test_excitation_gates_never_overlap(trace):
    state = {"exc_hi": 0, "exc_lo": 0}
    for line in trace.splitlines():
        words = line.split()
        if words and words[0] == "E" and words[2] in state:
            state[words[2]] = int(words[3])
            assert not (state["exc_hi"] and state["exc_lo"]), line


# ----------------------------------------------------------------------------
# Checker against known traces
# ----------------------------------------------------------------------------
def test_reference_frame_known_codes():
    assert frame_code(2, FIRST) == 512
    assert frame_code(3, FIRST) == 0b1100000000
    assert frame_code(3, SECOND) == 0b0100000000
    assert frame_code(12, SECOND) == SECOND
    assert frame_code(13, SECOND) == 512


def test_checker_rejects_garbled_trace():
    with pytest.raises(AssertionError, match="no sample"):
        check_trace("")
    with pytest.raises(AssertionError, match="unknown"):
        check_trace("S 0 L 1 0 0 x 1000000000 0111111111 0000000000 0\n")


def test_checker_catches_swapped_excitation():
    bad = "S 0 L 0 0 1 0 1000000000 0111111111 0000000000 0\n"
    misses, _ = check_trace(bad)
    assert any("rst_top" in miss for miss in misses)
    assert any("exc_lo" in miss for miss in misses)
