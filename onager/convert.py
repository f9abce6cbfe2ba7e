# ============================================================================
# convert.py               five conversions against the measured DAC
# ============================================================================
import math
import os
import sys

from onager import dac, dac_figures, linearity, model, spicelog
from onager.decks import environment, replaced_by_netlist, run_ngspice, subcircuits

# ----------------------------------------------------------------------------
# Frame timing
# ----------------------------------------------------------------------------
CLOCK_PERIOD = 625e-9
FIRST_EDGE = 312.5e-9
RESET_RELEASE = 1.4e-6
CYCLES = 16

# The release is caught by the first rising edge after it and passes two
# synchroniser stages, so cycles 14 and 15 follow and cycle 0 of the first
# frame starts on the fifth edge.
RELEASE_TO_FRAME_EDGES = 4

C_ARM = 1e-12
C_PARASITIC = 0.5e-12

# Code 600 keeps bits 4 and 3. The model's largest transfer errors of either
# sign are sought where |dC| is at most this share of the corner's range.
BITS_CODE = 600
SEARCH_SHARE = 0.8
END_FF = 500.0

# A second transient codes the mid-bins of codes that leave a small residue
# of one sign right after a decision of the other sign by half or a quarter
# of the range. A comparator that carried its last input into the next
# decision would miss these by 3 LSB.
MAJOR_CODES = (
    (258, "bit 8 set after bit 9 clear"),
    (765, "bit 8 clear after bit 9 set"),
    (130, "bit 7 set after bit 8 clear"),
    (893, "bit 7 clear after bit 8 set"),
)

TABLE_FILE = "conversions.txt"
MAJOR_TABLE_FILE = "major.txt"

# A decision on a residue of a millivolt or two needs a short time step
# after both clock edges: the rising one starts the comparator's reset and
# the DAC's step, the falling one the decision. Elsewhere 5 ns is enough.
FINE_STEP = 0.1e-9
RISE_WINDOW = 2e-9
FALL_WINDOW = 5e-9
COARSE_STEP = 5e-9

PLATE_NODES = {"top_p": "v(top_p)", "top_n": "v(top_n)",
               "bridge_p": "v(xa.xplate_p.bridge)", "bridge_n": "v(xa.xplate_n.bridge)"}


def rising_edge(index):
    return FIRST_EDGE + index * CLOCK_PERIOD


def first_frame_start():
    edges_before = math.floor((RESET_RELEASE - FIRST_EDGE) / CLOCK_PERIOD) + 1
    return rising_edge(edges_before + RELEASE_TO_FRAME_EDGES)


def cycle_start(conversion, cycle):
    """Rising edge that starts a cycle of a conversion (0 is the first)."""
    return first_frame_start() + (conversion * CYCLES + cycle) * CLOCK_PERIOD


def frames_end(count):
    """End of cycle 15 of the last of count conversions."""
    return cycle_start(count - 1, CYCLES - 1) + CLOCK_PERIOD


# ----------------------------------------------------------------------------
# Bench imbalances
# ----------------------------------------------------------------------------
def mid_bin_imbalance(weights_p, weights_n, code, v_cm, vexc):
    """Imbalance halfway between the two balance points around a code."""
    low = dac.balance_imbalance(weights_p, weights_n, code, v_cm, vexc)
    high = dac.balance_imbalance(weights_p, weights_n, code + 1, v_cm, vexc)
    return (low + high) / 2


def searched_codes(weights_p, weights_n, v_cm, vexc, share=SEARCH_SHARE):
    """Codes whose mid-bin imbalance lies within the share of the range."""
    limit = share * dac.span(weights_p, weights_n, v_cm, vexc)
    return [code for code in range(1, dac.CODES - 1)
            if abs(mid_bin_imbalance(weights_p, weights_n, code, v_cm, vexc)) <= limit]


def bench_imbalances(weights_p, weights_n, v_cm, vexc, errors):
    """The five imbalances in run order as (dC, how it was chosen, its code or
    None); the first follows reset. errors are the model's e(k), index 0 for
    code 1."""
    extremes = linearity.error_extremes(
        errors, searched_codes(weights_p, weights_n, v_cm, vexc))

    def middle(code, choice):
        return mid_bin_imbalance(weights_p, weights_n, code, v_cm, vexc), choice, code

    return [(END_FF * 1e-15, "end of range", None),
            middle(BITS_CODE, "bits 4 and 3"),
            (-END_FF * 1e-15, "end of range", None),
            middle(extremes["positive"][0], "largest e_k > 0"),
            middle(extremes["negative"][0], "largest e_k < 0")]


def major_imbalances(weights_p, weights_n, v_cm, vexc, codes=MAJOR_CODES):
    """Mid-bin imbalances of the major-transition codes with how each was
    chosen, in run order."""
    return [(mid_bin_imbalance(weights_p, weights_n, code, v_cm, vexc), f"{code}, {why}")
            for code, why in codes]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def cosim_netlist(text, library):
    """The d_cosim subcircuit pointed at the built library."""
    literal = 'simulation="build/sar_cosim.so"'
    if text.count(literal) != 1:
        raise ValueError(f"the cosim netlist must name {literal} exactly once")
    return text.replace(literal, f'simulation="{library}"')


def control_pwl(imbalances):
    """Arm control in volts per picofarad, changed in cycle 0 of each frame."""
    points = [(0.0, imbalances[0])]
    for conversion in range(1, len(imbalances)):
        change = cycle_start(conversion, 0) + CLOCK_PERIOD / 2
        points.append((change, imbalances[conversion - 1]))
        points.append((change + 10e-9, imbalances[conversion]))
    return " ".join(f"{time:.6e} {value / 1e-12:.9f}" for time, value in points)


def clock_edges(stop):
    """Times at which CLK starts to rise or fall up to stop, as (time, rising)."""
    edges = []
    index = 0
    while FIRST_EDGE + index * CLOCK_PERIOD / 2 < stop:
        edges.append((FIRST_EDGE + index * CLOCK_PERIOD / 2, index % 2 == 0))
        index += 1
    return edges


def fine_step_source(stop, step=FINE_STEP, rise_window=RISE_WINDOW, fall_window=FALL_WINDOW):
    """A PWL source with a corner every step for a window after each clock
    edge. ngspice puts a time point on every corner of a PWL source, so the
    corners bound the step there."""
    for window in (rise_window, fall_window):
        if not 0 < step < window < CLOCK_PERIOD / 2:
            raise ValueError(f"a step of {step:g} s in a window of {window:g} s does "
                             "not fit half a clock period")
    points = [(0.0, 0.0)]
    for edge, rising in clock_edges(stop):
        corners = int(round((rise_window if rising else fall_window) / step))
        for index in range(corners + 1):
            points.append((edge + index * step, float(index % 2)))
    points.append((stop, 0.0))
    lines = ["vfine fine 0 pwl("]
    for start in range(0, len(points), 8):
        chunk = points[start:start + 8]
        lines.append("+ " + " ".join(f"{time:.9e} {value:g}" for time, value in chunk))
    lines.append("+ )")
    lines.append("rfine fine 0 1meg")
    return lines


def change_times(count):
    return [cycle_start(conversion, 0) + CLOCK_PERIOD / 2 + 5e-9
            for conversion in range(1, count)]


def conversion_deck(header, netlist, root, cosim_path, imbalances, defined=frozenset(),
                    fine_step=FINE_STEP):
    bits = " ".join(f"code{bit}" for bit in reversed(range(dac.BITS)))
    bits_n = " ".join(f"code_n{bit}" for bit in reversed(range(dac.BITS)))
    douts = " ".join(f"dout{bit}" for bit in reversed(range(dac.BITS)))
    stop = frames_end(len(imbalances))
    upper = [path for path in ["netlist/comparator.spice", "netlist/comparator_wells.spice",
                               "netlist/plate.spice"]
             if not replaced_by_netlist(path, root, defined)]
    lines = [
        "* onager-bridge convert bench: five conversions with the SAR in d_cosim",
        f".include {header}",
        f".include {netlist}",
        *[f".include {os.path.join(root, path)}" for path in upper],
        f".include {os.path.join(root, 'netlist/onager_analog.spice')}",
        f".include {cosim_path}",
        ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "",
        "vdd  vdd  0 {vdd}",
        "vexc vexc 0 {vdd}",
        "vss  vss  0 0",
        "",
        "* clock and reset from 1 kOhm with 1 ns edges",
        f"vclk s_clk 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} 1n 1n "
        f"{CLOCK_PERIOD / 2 - 1e-9:.6e} {CLOCK_PERIOD:.6e})",
        "rclk s_clk clk 1k",
        f"vrst s_rst 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 1e-9:.6e} {{vdd}})",
        "rrst s_rst rst_n 1k",
        "",
        "* sensor arms C_A +- dC; dC moves only while EXC and both plates sit at VSS",
        f"vdc dc 0 pwl({control_pwl(imbalances)})",
        f"carm_p exc top_p q='({C_ARM:.6e} + 1e-12*v(dc))*v(exc,top_p)'",
        f"carm_n exc top_n q='({C_ARM:.6e} - 1e-12*v(dc))*v(exc,top_n)'",
        f"cpar_p top_p 0 {C_PARASITIC:.6e}",
        f"cpar_n top_n 0 {C_PARASITIC:.6e}",
        "",
        f"xa vdd vexc vss exc top_p top_n rst_top exc_hi exc_lo comp_clk {bits} {bits_n}",
        "+ cmp_p cmp_n onager_analog",
        f"xl clk rst_n cmp_p rst_top exc_hi exc_lo comp_clk {bits} {bits_n} {douts} done",
        "+ vdd vss sar_logic_cosim",
        "* CMP_N sees the same kit input as CMP_P",
        "xload_n cmp_n vss vss vdd vdd cmp_n_load sky130_fd_sc_hd__buf_1",
        "",
        "* time step: a corner every fine step just after each clock edge",
        *fine_step_source(stop, fine_step),
        "",
        ".save v(top_p) v(top_n) v(xa.xplate_p.bridge) v(xa.xplate_n.bridge) v(exc) v(rst_top) v(done)",
        ".save " + " ".join(f"v(dout{bit})" for bit in range(dac.BITS)),
        ".options klu",
        f".tran {fine_step:.3e} {stop:.6e} 0 {COARSE_STEP:.3e}",
        "",
        ".control",
        "run",
    ]
    lines += measures(len(imbalances))
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(count):
    """Measures of the run, each echoed as 'name = value'."""
    out = []

    def measure(name, expression):
        out.append(f"meas tran {name} {expression}")
        out.append(f"if length({name}) = 0")
        out.append(f"  echo \"convert: measure {name} failed\"")
        out.append("  quit 1")
        out.append("end")
        out.append(f"echo \"{name} = $&{name}\"")

    for conversion in range(count):
        index = conversion + 1
        read = cycle_start(conversion, 12) + CLOCK_PERIOD / 2
        before = cycle_start(conversion, 11) + CLOCK_PERIOD / 2
        # plates sit at the balance, so their mean is the V_CM of the gain
        settle = cycle_start(conversion, 12) + CLOCK_PERIOD / 2 - 20e-9
        measure(f"done_{index}", f"find v(done) at={read:.6e}")
        measure(f"done_before_{index}", f"find v(done) at={before:.6e}")
        for bit in range(dac.BITS):
            measure(f"dout{bit}_{index}", f"find v(dout{bit}) at={read:.6e}")
        measure(f"vp_{index}", f"find v(top_p) at={settle:.6e}")
        measure(f"vn_{index}", f"find v(top_n) at={settle:.6e}")
        tail_from = cycle_start(conversion, 12)
        tail_to = cycle_start(conversion, 15) + CLOCK_PERIOD
        for node, vector in PLATE_NODES.items():
            measure(f"{node}_tail_min_{index}",
                    f"min {vector} from={tail_from:.6e} to={tail_to:.6e}")

    for number, time in enumerate(change_times(count), start=2):
        measure(f"change_exc_{number}", f"find v(exc) at={time:.6e}")
        measure(f"change_rst_{number}", f"find v(rst_top) at={time:.6e}")
        measure(f"change_top_p_{number}", f"find v(top_p) at={time:.6e}")
        measure(f"change_top_n_{number}", f"find v(top_n) at={time:.6e}")

    start = cycle_start(0, 0)
    stop = frames_end(count)
    for node, vector in PLATE_NODES.items():
        measure(f"{node}_min", f"min {vector} from={start:.6e} to={stop:.6e}")
        measure(f"{node}_max", f"max {vector} from={start:.6e} to={stop:.6e}")
    return out


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def read_code(values, index, vdd):
    names = [f"dout{bit}_{index}" for bit in range(dac.BITS)]
    levels = spicelog.require(values, names, "the conversion run")
    code = 0
    for bit, level in enumerate(levels):
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ValueError(f"DOUT{bit} of conversion {index} sits at {level:.3f} V")
        if level >= 0.9 * vdd:
            code |= 1 << bit
    return code


def check_frame(values, count, vdd):
    """DONE in cycle 12 only, and every dC change inside the reset window."""
    for index in range(1, count + 1):
        done, before = spicelog.require(
            values, [f"done_{index}", f"done_before_{index}"], "the conversion run")
        if done < 0.9 * vdd or before > 0.1 * vdd:
            raise ValueError(f"DONE of conversion {index} is not high in cycle 12 "
                             "alone, so the frame timing of the bench is wrong")
    for number in range(2, count + 1):
        exc, rst, top_p, top_n = spicelog.require(
            values, [f"change_exc_{number}", f"change_rst_{number}",
                     f"change_top_p_{number}", f"change_top_n_{number}"],
            "the conversion run")
        if rst < 0.9 * vdd or max(abs(exc), abs(top_p), abs(top_n)) > 0.02:
            raise ValueError(f"dC of conversion {number} changes while EXC is at "
                             f"{exc:.3f} V and the plates at {top_p:.3f} V and "
                             f"{top_n:.3f} V")


def results(values, weights_p, weights_n, vexc, imbalances, vdd):
    """Codes, expected codes and the worst error, in run order."""
    count = len(imbalances)
    check_frame(values, count, vdd)
    rows = []
    for index, dc in enumerate(imbalances, start=1):
        code = read_code(values, index, vdd)
        v_p, v_n = spicelog.require(values, [f"vp_{index}", f"vn_{index}"],
                                    "the conversion run")
        v_cm = (v_p + v_n) / 2
        expected = dac.ideal_code(weights_p, weights_n, dc, v_cm, vexc, C_ARM)
        unclipped = dac.unclipped_code(weights_p, weights_n, dc, v_cm, vexc)
        rows.append({"dc_ff": dc * 1e15, "code": code, "expected": expected,
                     "unclipped": unclipped, "v_cm": v_cm,
                     "error": abs(code - expected)})
    return rows, max(row["error"] for row in rows)


def compare_model(rows, model_codes):
    """Puts the model's code beside each conversion; the worst difference."""
    if len(model_codes) != len(rows):
        raise ValueError(f"the model gave {len(model_codes)} codes for {len(rows)} conversions")
    for row, code in zip(rows, model_codes):
        row["model"] = code
    return max(abs(row["model"] - row["code"]) for row in rows)


def table(rows, chosen):
    """Conversions as a text table, one line each, in run order, with how
    each imbalance was chosen."""
    if not rows:
        raise ValueError("no conversions to tabulate")
    if len(chosen) != len(rows):
        raise ValueError(f"{len(chosen)} choices for {len(rows)} conversions")
    lines = [f"{'dC (fF)':>9}  {'code':>5}  {'expected':>8}  {'error (LSB)':>11}  "
             f"{'V_CM (V)':>8}  {'model':>5}  chosen"]
    for row, choice in zip(rows, chosen):
        error = row["code"] - row["expected"]
        signed = f"{error:+d}" if error else "0"
        lines.append(f"{row['dc_ff']:9.2f}  {row['code']:5d}  {row['expected']:8d}  "
                     f"{signed:>11}  {row['v_cm']:8.4f}  {row['model']:5d}  {choice}")
    return "\n".join(lines) + "\n"


def extremes(values, count):
    """Lowest and highest level of each plate and bridge node."""
    out = {}
    for node in PLATE_NODES:
        low, high = spicelog.require(values, [f"{node}_min", f"{node}_max"],
                                     "the conversion run")
        tails = spicelog.require(values, [f"{node}_tail_min_{index}"
                                          for index in range(1, count + 1)],
                                 "the conversion run")
        out[node] = (low, high, min(tails))
    return out


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        root = os.getcwd()

        with open(netlist) as cells:
            defined = subcircuits(cells.read())
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        _, parameter_path, figures = model.measure(header, netlist, root, model_folder, "dac")
        weights_p, weights_n, v_cm, vexc = dac_figures.read_bench(
            figures["dac"], "the weight run")
        kick_lsb, = spicelog.require(figures["kickback"], ["kick_lsb"], "the kickback run")

        # The model's whole range comes first, because it picks two of the
        # imbalances. Its ideal takes the dac run's V_CM, as the conversions'
        # own is known only after the transistor run.
        _, _, step, errors = model.transfer(root, model_folder, parameter_path,
                                            weights_p, weights_n, v_cm, vexc, C_ARM)
        transfer_extremes = linearity.error_extremes(errors)
        picks = bench_imbalances(weights_p, weights_n, v_cm, vexc, errors)
        imbalances = [imbalance for imbalance, _, _ in picks]
        chosen = [choice for _, choice, _ in picks]

        library = os.path.join(root, "build/sar_cosim.so")
        if not os.path.isfile(library):
            raise RuntimeError(f"{library} is missing; run make cosim")
        with open(os.path.join(root, "netlist/sar_logic_cosim.spice")) as source:
            cosim = cosim_netlist(source.read(), library)
        run_folder = os.path.join(folder, "conversions")
        os.makedirs(run_folder, exist_ok=True)
        cosim_path = os.path.join(run_folder, "sar_logic_cosim.spice")
        with open(cosim_path, "w") as handle:
            handle.write(cosim)

        def transient(run_folder, name, runs, choices, table_file):
            """One transistor transient of these conversions, judged and
            tabled beside the model's codes."""
            os.makedirs(run_folder, exist_ok=True)
            deck = conversion_deck(header, netlist, root, cosim_path, runs, defined)
            values = run_ngspice(run_folder, name, deck)
            rows, worst = results(values, weights_p, weights_n, vexc, runs, vdd)
            model_worst = compare_model(rows, model.model_codes(
                root, model_folder, parameter_path, [value * 1e15 for value in runs]))
            with open(os.path.join(folder, table_file), "w") as handle:
                handle.write(table(rows, choices))
            return values, rows, worst, model_worst

        values, rows, worst, model_worst = transient(run_folder, "convert", imbalances,
                                                     chosen, TABLE_FILE)
        levels = extremes(values, len(imbalances))

        # Major transitions, in a transient of their own
        major = major_imbalances(weights_p, weights_n, v_cm, vexc)
        _, major_rows, major_worst, _ = transient(
            os.path.join(folder, "major"), "major", [imbalance for imbalance, _ in major],
            [choice for _, choice in major], MAJOR_TABLE_FILE)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1

    for index, row in enumerate(rows, start=1):
        print(f"dc_{index}_ff = {row['dc_ff']:.3f}")
        print(f"code_{index} = {row['code']}")
        print(f"expected_{index} = {row['expected']}")
        print(f"unclipped_{index} = {row['unclipped']:.2f}")
        print(f"v_cm_{index}_v = {row['v_cm']:.4f}")
    for node, (low, high, tail) in levels.items():
        print(f"{node}_min_v = {low:.4f}")
        print(f"{node}_max_v = {high:.4f}")
        print(f"{node}_tail_min_v = {tail:.4f}")
    for index, row in enumerate(rows, start=1):
        print(f"model_code_{index} = {row['model']}")
    for index, (_, _, code) in enumerate(picks, start=1):
        if code is not None:
            print(f"mid_bin_{index}_code = {code}")
            print(f"mid_bin_{index}_e_lsb = {errors[code - 1]:.4f}")
    print(f"transfer_error_code = {transfer_extremes['worst'][0]}")
    print(f"transfer_error_ff = {transfer_extremes['worst'][1] * step:.4f}")
    for sign in ("positive", "negative"):
        code, error = transfer_extremes[sign]
        print(f"transfer_error_{sign}_code = {code}")
        print(f"transfer_error_{sign}_lsb = {error:.4f}")
    print(f"transfer_error_lsb = {abs(transfer_extremes['worst'][1]):.4f}")
    for index, row in enumerate(major_rows, start=1):
        print(f"major_dc_{index}_ff = {row['dc_ff']:.3f}")
        print(f"major_code_{index} = {row['code']}")
        print(f"major_expected_{index} = {row['expected']}")
    print(f"kick_lsb = {kick_lsb:.5f}")
    print(f"code_error_lsb = {worst}")
    print(f"major_error_lsb = {major_worst}")
    print(f"model_error_lsb = {model_worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
