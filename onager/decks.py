# ============================================================================
# decks.py                 project benches run under signoff's netlist
# ============================================================================
import os
import re
import subprocess

from onager import spicelog

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def subcircuits(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def replaced_by_netlist(path, root, defined):
    """True for a project netlist whose every subcircuit signoff's netlist
    already defines, such as the comparator's schematic once it is drawn."""
    with open(os.path.join(root, path)) as handle:
        names = subcircuits(handle.read())
    return bool(names) and names <= defined


def signoff_deck(bench_text, header, netlist, root, defined=frozenset()):
    """A bench with signoff's header and cells in place of its own."""
    lines = bench_text.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = match.group(1)
            if path.startswith("build/"):
                continue
            # ngspice expands $PDK_ROOT itself
            if not os.path.isabs(path) and not path.startswith("$"):
                if replaced_by_netlist(path, root, defined):
                    continue
                line = f".include {os.path.join(root, path)}"
        out.append(line)
    return "\n".join(out) + "\n"


def spice_number(text):
    """A SPICE literal such as 500f or 1.5p, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def deck_parameter(bench_text, name, source="the bench"):
    """The value of a literal .param line of a deck."""
    values = {key.lower(): value for key, value in PARAMETER.findall(bench_text)}
    if name.lower() not in values:
        raise ValueError(f"{source} has no literal .param {name}")
    return spice_number(values[name.lower()])


def run_ngspice(folder, name, deck):
    """Runs a deck in its own folder and returns the figures of its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set num_threads=1\nset ngbehavior=hsa\n")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    if status != 0:
        raise RuntimeError(f"ngspice {name} exited with {status}; see {log_path}")
    return spicelog.figures(text)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set; run this bench through signoff")
    return value
