# ============================================================================
# test_convert.py          frame timing and judging of the convert bench
# ============================================================================
import pytest

from onager import convert, dac

VDD = 1.8
C_U = 16.4e-15
WEIGHTS = [C_U / 32 * 2 ** bit for bit in range(5)] + [C_U * 2 ** bit for bit in range(5)]
V_CM = 0.87


# ----------------------------------------------------------------------------
# Frame timing
# ----------------------------------------------------------------------------
def test_first_frame_starts_on_fifth_edge_after_release():
    # edges at 0.3125, 0.9375, 1.5625 us; release at 1.4 us is caught at 1.5625
    assert convert.first_frame_start() == pytest.approx(1.5625e-6 + 4 * 625e-9)


def test_cycles_are_one_clock_apart_and_frames_sixteen():
    assert convert.cycle_start(0, 1) - convert.cycle_start(0, 0) == pytest.approx(625e-9)
    assert convert.cycle_start(1, 0) - convert.cycle_start(0, 0) == pytest.approx(10e-6)


def test_imbalance_changes_inside_cycle_zero():
    for number, time in enumerate(convert.change_times(5), start=1):
        start = convert.cycle_start(number, 0)
        assert start < time < start + 625e-9


def test_control_steps_from_old_to_new_value():
    text = convert.control_pwl([500e-15, -200e-15])
    values = [float(item) for item in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels == pytest.approx([0.5, 0.5, -0.2])
    assert times[0] == 0
    assert times[2] - times[1] == pytest.approx(10e-9)


# ----------------------------------------------------------------------------
# Bench imbalances
# ----------------------------------------------------------------------------
def test_mid_bin_imbalance_codes_to_its_code():
    for code in (convert.BITS_CODE, 383, 767):
        dc = convert.mid_bin_imbalance(WEIGHTS, WEIGHTS, code, V_CM, VDD)
        assert dac.ideal_code(WEIGHTS, WEIGHTS, dc, V_CM, VDD, convert.C_ARM) == code


def errors_with(peaks):
    errors = [0.01 * ((code % 7) - 3) for code in range(1, dac.CODES)]
    for code, error in peaks.items():
        errors[code - 1] = error
    return errors


def bench(errors):
    return convert.bench_imbalances(WEIGHTS, WEIGHTS, V_CM, VDD, errors)


def test_bench_keeps_bits_four_and_three_and_both_ends():
    picks = bench(errors_with({}))
    assert picks[0][0] == pytest.approx(500e-15)
    assert picks[2][0] == pytest.approx(-500e-15)
    assert [pick[1] for pick in picks] == ["end of range", "bits 4 and 3", "end of range",
                                           "largest e_k > 0", "largest e_k < 0"]
    code = dac.ideal_code(WEIGHTS, WEIGHTS, picks[1][0], V_CM, VDD, convert.C_ARM)
    assert code == 600 and code & 0b11000 == 0b11000


def test_largest_errors_of_each_sign_pick_their_mid_bins():
    for peaks in ({300: 1.4, 800: -0.9}, {800: 0.9, 300: -1.4}):
        picks = bench(errors_with(peaks))
        positive = max(peaks, key=peaks.get)
        negative = min(peaks, key=peaks.get)
        assert (picks[3][2], picks[4][2]) == (positive, negative)
        for pick in picks[3:]:
            assert pick[0] == pytest.approx(
                convert.mid_bin_imbalance(WEIGHTS, WEIGHTS, pick[2], V_CM, VDD))
            assert dac.ideal_code(WEIGHTS, WEIGHTS, pick[0], V_CM, VDD, convert.C_ARM) == pick[2]


def test_errors_beyond_the_search_share_are_passed_over():
    # the range is 511 fF at 0.98 fF a code here, so 0.8 of it is about 417
    # codes from the reset code; codes 40 and 1000 lie outside
    span = dac.span(WEIGHTS, WEIGHTS, V_CM, VDD)
    codes = convert.searched_codes(WEIGHTS, WEIGHTS, V_CM, VDD)
    for code in codes:
        assert abs(convert.mid_bin_imbalance(WEIGHTS, WEIGHTS, code, V_CM, VDD)) <= 0.8 * span
    assert 40 not in codes and 1000 not in codes and 512 in codes
    picks = bench(errors_with({40: 5.0, 1000: -5.0, 450: 0.7, 620: -0.6}))
    assert (picks[3][2], picks[4][2]) == (450, 620)


def residues(code):
    """Input minus trial level of each SAR trial, MSB first, for a binary DAC
    and an input at mid-bin of the code."""
    level = code + 0.5
    kept = 0
    out = []
    for bit in reversed(range(dac.BITS)):
        trial = kept | (1 << bit)
        out.append(level - trial)
        if level >= trial:
            kept = trial
    return out


def test_major_codes_follow_a_large_decision_of_the_other_sign():
    for code, _ in convert.MAJOR_CODES:
        trials = residues(code)
        first_small = next(index for index, residue in enumerate(trials) if abs(residue) <= 3)
        before, small = trials[first_small - 1], trials[first_small]
        assert abs(before) >= 128 - 3 and abs(small) == 2.5
        assert before * small < 0


def test_major_imbalances_code_to_their_codes():
    runs = convert.major_imbalances(WEIGHTS, WEIGHTS, V_CM, VDD)
    codes = [dac.ideal_code(WEIGHTS, WEIGHTS, dc, V_CM, VDD, 1e-12) for dc, _ in runs]
    assert codes == [code for code, _ in convert.MAJOR_CODES]
    assert runs[0][1] == "258, bit 8 set after bit 9 clear"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_conversion_deck_keeps_the_schematic_parent_until_drawn(project_root):
    root = project_root
    schematic = convert.conversion_deck("/h", "/c", root, "/s", [0.0], {"fia"})
    drawn = convert.conversion_deck("/h", "/c", root, "/s", [0.0], {"fia", "comparator"})
    assert f".include {root}/netlist/comparator.spice" in schematic.splitlines()
    assert "netlist/comparator.spice" not in drawn
    assert f".include {root}/netlist/comparator_wells.spice" in drawn.splitlines()
    assert f".include {root}/netlist/plate.spice" in drawn.splitlines()
    plate_drawn = convert.conversion_deck("/h", "/c", root, "/s", [0.0], {"comparator", "plate"})
    assert "netlist/plate.spice" not in plate_drawn


def test_conversion_deck_names_the_kit_through_pdk_root(project_root):
    deck = convert.conversion_deck("/h", "/c", project_root, "/s", [0.0])
    library = ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    assert library in deck.splitlines()
    assert "/opt/pdk" not in deck


def pwl_corners(lines):
    """Times of the corners of the fine-step source."""
    numbers = " ".join(line.lstrip("+ ") for line in lines[1:-2]).replace(")", "").split()
    return [float(value) for value in numbers[0::2]]


def test_fine_step_corners_follow_both_clock_edges():
    stop = convert.frames_end(1)
    times = pwl_corners(convert.fine_step_source(stop))
    assert times == sorted(times) and len(set(times)) == len(times)
    rising = convert.rising_edge(3)
    for edge, window in ((rising, 2e-9), (rising + 625e-9 / 2, 5e-9)):
        inside = [time for time in times if edge - 1e-13 <= time <= edge + window + 1e-13]
        assert len(inside) == round(window / 0.1e-9) + 1
        assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(0.1e-9)
    assert times[-1] == pytest.approx(stop)


def test_fine_step_halved_doubles_the_corners():
    stop = convert.frames_end(1)
    full = pwl_corners(convert.fine_step_source(stop))
    half = pwl_corners(convert.fine_step_source(stop, 0.05e-9))
    assert len(half) - 2 == 2 * (len(full) - 2) - len(convert.clock_edges(stop))


def test_fine_step_longer_than_its_window_fails():
    with pytest.raises(ValueError, match="does not fit"):
        convert.fine_step_source(1e-6, 30e-9)


def test_conversion_deck_sets_the_fine_step_and_the_coarse_maximum(project_root):
    deck = convert.conversion_deck("/h", "/c", project_root, "/s", [0.0], fine_step=0.05e-9)
    assert f".tran 5.000e-11 {convert.frames_end(1):.6e} 0 5.000e-09" in deck.splitlines()
    assert "rfine fine 0 1meg" in deck.splitlines()


def test_cosim_library_path_is_replaced_once():
    text = '.model sar d_cosim simulation="build/sar_cosim.so"\n'
    assert 'simulation="/p/build/sar_cosim.so"' in convert.cosim_netlist(text, "/p/build/sar_cosim.so")


def test_cosim_netlist_without_library_fails():
    with pytest.raises(ValueError, match="exactly once"):
        convert.cosim_netlist(".model sar d_cosim\n", "/p/lib.so")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
def run_values(codes, v_cm=V_CM, exc=0.0):
    values = {}
    for index, code in enumerate(codes, start=1):
        values[f"done_{index}"] = VDD
        values[f"done_before_{index}"] = 0.0
        for bit in range(dac.BITS):
            values[f"dout{bit}_{index}"] = VDD if (code >> bit) & 1 else 0.0
        values[f"vp_{index}"] = v_cm + 0.01
        values[f"vn_{index}"] = v_cm - 0.01
    for number in range(2, len(codes) + 1):
        values[f"change_exc_{number}"] = exc
        values[f"change_rst_{number}"] = VDD
        values[f"change_top_p_{number}"] = 0.001
        values[f"change_top_n_{number}"] = 0.001
    return values


def expected_codes(dcs):
    return [dac.ideal_code(WEIGHTS, WEIGHTS, dc, V_CM, VDD, convert.C_ARM) for dc in dcs]


def test_codes_read_from_dout_levels():
    values = run_values([600])
    assert convert.read_code(values, 1, VDD) == 600


def test_worst_error_in_either_order():
    dcs = [pick[0] for pick in bench(errors_with({300: 1.0, 700: -1.0}))]
    expected = expected_codes(dcs)
    for shifts in ([3, 0, -1, 0, 0], [0, 1, 0, 0, -3]):
        codes = [code + shift for code, shift in zip(expected, shifts)]
        rows, worst = convert.results(run_values(codes), WEIGHTS, WEIGHTS, VDD, dcs, VDD)
        assert worst == 3
        assert [row["expected"] for row in rows] == expected


def test_gain_taken_from_run_common_mode():
    dcs = [300e-15]
    exact = expected_codes(dcs)[0]
    rows, _ = convert.results(run_values([exact], v_cm=1.2), WEIGHTS, WEIGHTS, VDD, dcs, VDD)
    # a higher V_CM lowers the gain 1 - V_CM/VEXC, so fewer codes per fF
    assert rows[0]["expected"] < exact
    assert rows[0]["v_cm"] == pytest.approx(1.2)


def test_positive_imbalance_codes_above_reset():
    dcs = [500e-15, -500e-15]
    codes = expected_codes(dcs)
    assert codes[0] > 1000 and codes[1] < 24


def test_undecided_output_level_fails():
    values = run_values([600])
    values["dout3_1"] = 0.9
    with pytest.raises(ValueError, match="DOUT3"):
        convert.read_code(values, 1, VDD)


def test_missing_measure_fails():
    values = run_values([600, 383])
    del values["vp_2"]
    with pytest.raises(ValueError, match="vp_2"):
        convert.results(values, WEIGHTS, WEIGHTS, VDD, [0.0, 0.0], VDD)


def test_done_outside_cycle_twelve_fails():
    values = run_values([600])
    values["done_before_1"] = VDD
    with pytest.raises(ValueError, match="frame timing"):
        convert.results(values, WEIGHTS, WEIGHTS, VDD, [0.0], VDD)


def test_imbalance_change_with_excitation_high_fails():
    values = run_values([600, 383], exc=0.5)
    with pytest.raises(ValueError, match="changes while EXC"):
        convert.results(values, WEIGHTS, WEIGHTS, VDD, [0.0, 0.0], VDD)


def test_extremes_pick_lowest_tail():
    values = {}
    for node in convert.PLATE_NODES:
        values[f"{node}_min"] = -0.05
        values[f"{node}_max"] = 1.1
        for index in range(1, 3):
            values[f"{node}_tail_min_{index}"] = -0.01 * index
    values["top_p_tail_min_1"] = -0.2
    levels = convert.extremes(values, 2)
    assert levels["top_p"] == (-0.05, 1.1, -0.2)
    assert levels["top_n"][2] == -0.02


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table_row(dc_ff, code, expected, v_cm=V_CM, model_code=None):
    return {"dc_ff": dc_ff, "code": code, "expected": expected, "unclipped": float(expected),
            "v_cm": v_cm, "error": abs(code - expected),
            "model": expected if model_code is None else model_code}


def test_table_gives_signed_error_and_choice_in_run_order():
    rows = [table_row(500.0, 1021, 1023, model_code=1022),
            table_row(-99.72, 412, 411, v_cm=0.8741), table_row(87.83, 600, 600)]
    chosen = ["end of range", "largest e_k < 0", "bits 4 and 3"]
    lines = convert.table(rows, chosen).splitlines()
    assert len(lines) == 4
    assert lines[0].split()[-1] == "chosen"
    assert lines[1].split() == ["500.00", "1021", "1023", "-2", "0.8700", "1022", "end", "of", "range"]
    assert lines[2].split() == ["-99.72", "412", "411", "+1", "0.8741", "411", "largest", "e_k", "<", "0"]
    assert lines[3].split() == ["87.83", "600", "600", "0", "0.8700", "600", "bits", "4", "and", "3"]


def test_table_with_a_choice_short_fails():
    with pytest.raises(ValueError, match="2 choices for 3 conversions"):
        convert.table([table_row(0.0, 512, 512)] * 3, ["end of range"] * 2)


def test_model_difference_is_the_worst_in_either_order():
    for codes, models in (([1021, 412, 600], [1023, 411, 600]),
                          ([600, 412, 1021], [600, 411, 1023])):
        rows = [table_row(0.0, code, code) for code in codes]
        assert convert.compare_model(rows, models) == 2
        assert [row["model"] for row in rows] == models


def test_model_with_a_code_short_fails():
    rows = [table_row(0.0, 600, 600), table_row(1.0, 601, 601)]
    with pytest.raises(ValueError, match="1 codes for 2 conversions"):
        convert.compare_model(rows, [600])


def test_table_without_conversions_fails():
    with pytest.raises(ValueError, match="no conversions"):
        convert.table([], [])
