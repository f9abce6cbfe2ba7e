# ============================================================================
# logic.py                 logic testbench and reset test in Icarus
# ============================================================================
import os
import re
import subprocess
import sys

LOGIC_BENCH = "build/model/logic_tb.vvp"
RESET_TEST = "build/model/reset_tb.vvp"
TIMEOUT_S = 600

# weights a few per cent off binary on both sides, so a SAR slip changes the code
PARAMETERS = "tests/cases/model_parameters_mismatched.txt"

LOGIC_SUMMARY = ("conversions", "failures")
RESET_SUMMARY = ("reset_checks", "unknown_outputs", "reset_failures")


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------
def summary(text, names, source):
    """The whole numbers of the named 'name = N' lines, each printed exactly once."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise ValueError(f"{source} printed no {name} line")
        if len(lines) > 1:
            raise ValueError(f"{source} printed {len(lines)} {name} lines")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise ValueError(f"{source} printed a garbled line: {lines[0].strip()}")
        values[name] = int(match.group(1))
    return values


def require_listed(text, prefix, count, source):
    """A count must match the lines that report each case."""
    listed = sum(1 for line in text.splitlines() if line.startswith(prefix))
    if listed != count:
        raise ValueError(f"{source} counts {count} but lists {listed} '{prefix.strip()}' lines")


def logic_summary(text):
    values = summary(text, LOGIC_SUMMARY, "the logic bench")
    if values["conversions"] == 0:
        raise ValueError("the logic bench ran no conversion")
    require_listed(text, "miss ", values["failures"], "the logic bench")
    return values


def reset_summary(text):
    values = summary(text, RESET_SUMMARY, "the reset test")
    if values["reset_checks"] == 0:
        raise ValueError("the reset test made no check")
    require_listed(text, "unknown ", values["unknown_outputs"], "the reset test")
    require_listed(text, "miss ", values["reset_failures"], "the reset test")
    return values


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(root, folder, bench, arguments, name):
    path = os.path.join(root, bench)
    if not os.path.isfile(path):
        raise RuntimeError(f"{path} is missing; run make model")
    log_path = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(["vvp", "-n", path, *arguments], cwd=root, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name} ran for over {TIMEOUT_S} s")
    with open(log_path, "w") as log:
        log.write(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise RuntimeError(f"{name} failed with status {result.returncode}; see {log_path}")
    return result.stdout


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    try:
        os.makedirs(folder, exist_ok=True)
        bench = logic_summary(run(root, folder, LOGIC_BENCH,
                                  [f"+parameters={PARAMETERS}", "+noise_uv=0"], "logic_tb"))
        reset = reset_summary(run(root, folder, RESET_TEST, [], "reset_tb"))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # a wrong known reset value is a failed check of the logic as well
    print(f"conversions = {bench['conversions']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"bench_failures = {bench['failures']}")
    print(f"reset_failures = {reset['reset_failures']}")
    print(f"failures = {bench['failures'] + reset['reset_failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
