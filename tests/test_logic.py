# ============================================================================
# test_logic.py            summaries of the logic bench and reset test
# ============================================================================
import pytest

from onager import logic

BENCH = ("miss 1250.001 ns: cycle 12: DONE 0, frame 1\n"
         "miss 9000.001 ns: -3.100 fF: DOUT 505, ideal code 506\n"
         "conversions = 535\n"
         "failures = 2\n")
RESET = ("unknown 0.001 ns, time zero: CODE = 1x00000000\n"
         "reset_checks = 59\n"
         "unknown_outputs = 1\n"
         "reset_failures = 0\n")


def test_known_answer():
    assert logic.logic_summary(BENCH) == {"conversions": 535, "failures": 2}
    assert logic.reset_summary(RESET) == {"reset_checks": 59, "unknown_outputs": 1,
                                          "reset_failures": 0}


def test_reset_failures_line_is_not_read_as_failures():
    text = "reset_failures = 3\n"
    with pytest.raises(ValueError, match="no failures line"):
        logic.summary(text, ["failures"], "the run")


@pytest.mark.parametrize("text", [
    "conversions = 535\n",
    "",
    "miss 1 ns: x\nconversions = 535\nfailures = 1\nfailures = 1\n",
])
def test_missing_or_repeated_summary_fails(text):
    with pytest.raises(ValueError, match="printed (no|2) "):
        logic.logic_summary(text)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.0",
                                  "failures =", "failures = 2 3"])
def test_garbled_summary_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logic.logic_summary(f"conversions = 535\n{line}\n")


def test_count_must_match_listed_cases():
    with pytest.raises(ValueError, match="lists 2"):
        logic.logic_summary(BENCH.replace("failures = 2", "failures = 3"))
    with pytest.raises(ValueError, match="lists 1"):
        logic.reset_summary(RESET.replace("unknown_outputs = 1", "unknown_outputs = 0"))


def test_a_run_without_checks_fails():
    with pytest.raises(ValueError, match="no conversion"):
        logic.logic_summary("conversions = 0\nfailures = 0\n")
    with pytest.raises(ValueError, match="no check"):
        logic.reset_summary("reset_checks = 0\nunknown_outputs = 0\nreset_failures = 0\n")


def test_missing_bench_asks_for_make_model(tmp_path):
    with pytest.raises(RuntimeError, match="run make model"):
        logic.run(str(tmp_path), str(tmp_path), logic.LOGIC_BENCH, [], "logic_tb")
