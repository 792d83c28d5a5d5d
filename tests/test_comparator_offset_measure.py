# ------------------------------------------------------------------
# test_comparator_offset_measure.py: offset searches on known flips
# ------------------------------------------------------------------

import os
import re

import pytest

from deck_figures import control_lines, deck_output, figures_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "comparator_offset.sp")

# strobe plan of the bench
PERIOD = 384.615e-9
FIRST_RATIO = 11
RUN_CYCLES = 12
FIRST_COUNTED = 4
STROBES = FIRST_RATIO + 5 * RUN_CYCLES - 1

# threshold search resolution, and the bracket of five halvings of the
# ratio mode's 12 mV window
RESOLUTION_MV = 0.1875
RATIO_RESOLUTION_MV = 0.375

FAILURE = "comparator_offset: a flip lies outside its search window"
OFF_PLAN = "comparator_offset: RATIO does not follow the strobe plan"


def flip_source(threshold_mv, position_mv):
    """FLIP as a PWL: the threshold offset, then each counted position's flip."""
    points = []
    for strobe in range(1, STROBES + 1):
        level_mv = threshold_mv
        if strobe >= FIRST_RATIO:
            position = (strobe - FIRST_RATIO) % RUN_CYCLES
            level_mv = position_mv[position - FIRST_COUNTED] if position >= FIRST_COUNTED else 0
        start = 0 if strobe == 1 else (strobe - 0.75) * PERIOD
        stop = (strobe + 0.25) * PERIOD - 1e-9
        points.append(f"{start:.6e} {1e-3 * level_mv:.6e} {stop:.6e} {1e-3 * level_mv:.6e}")
    return "pwl(" + " ".join(points) + ")"


def run_deck(tmp_path, threshold_mv, position_mv, ratio_rise=10.5):
    """Runs the bench's control section on a comparator that flips at known steps."""
    deck = "\n".join([
        "* comparator offset measurement check",
        f".param period={PERIOD}",
        "",
        "* The comparator decides 1 while the step exceeds its reference by",
        "* more than FLIP, the reference being the threshold level or 20/23",
        "* of the step held at CAPTURE's fall. It latches at STEER's fall.",
        ".subckt comparator STEP VTREF VTH RATIO CAPTURE STEER FLIP DECISION",
        "S_capture STEP HELD CAPTURE 0 gate",
        "C_held HELD 0 1p",
        "B_sense SENSE 0 V = v(STEP) - v(FLIP) - (v(RATIO) > 0.9 ? 20 / 23 * v(HELD) : v(VTREF) - v(VTH))",
        "S_latch SENSE LATCHED STEER 0 gate",
        "C_latch LATCHED 0 1p",
        "B_decision DECISION 0 V = v(LATCHED) > 0 ? 1.8 : 0",
        ".model gate sw vt=0.9 vh=0.1 ron=1 roff=1e12",
        ".ends comparator",
        "",
        "V_supply SUPPLY 0 1.8",
        "V_steer STEER 0 pulse(0 1.8 {period/2} 1n 1n {period/2 - 1n} {period})",
        f"V_ratio RATIO 0 pwl(0 0 {{{ratio_rise} * period + 5n}} 0 {{{ratio_rise} * period + 6n}} 1.8)",
        "V_capture CAPTURE 0 pulse(0 1.8 {11 * period + 5n} 1n 1n {2 * period - 1n} {12 * period})",
        "V_tref VTREF 0 0.45",
        "V_threshold VTH_A_SET 0 0.335",
        "V_trial VTH_A VTH_A_SET 0",
        "V_step STEP_LEVEL 0 0.15",
        f"V_flip FLIP 0 {flip_source(threshold_mv, position_mv)}",
        "Xdut STEP_LEVEL VTREF VTH_A RATIO CAPTURE STEER FLIP DECISION comparator",
        "",
        ".control",
        "set num_threads=1",
        *control_lines(DECK),
        ".endc",
        ".end",
    ])
    lines = deck_output(tmp_path, "comparator_offset_check.sp", deck)
    return figures_in(lines), lines


# the worst from the ratio mode, then from the threshold mode
@pytest.mark.parametrize("threshold_mv, ratio_mv", [(1.7, -2.3), (-2.3, 1.7)])
def test_offsets_and_the_worst_magnitude(tmp_path, threshold_mv, ratio_mv):
    figures, lines = run_deck(tmp_path, threshold_mv, [ratio_mv] * 8)
    assert figures["threshold_offset_mv"] == pytest.approx(threshold_mv, abs=RESOLUTION_MV)
    assert figures["ratio_offset_most_mv"] == pytest.approx(ratio_mv, abs=RATIO_RESOLUTION_MV)
    assert figures["ratio_offset_least_mv"] == pytest.approx(ratio_mv, abs=RATIO_RESOLUTION_MV)
    assert figures["ratio_drift_mv"] == pytest.approx(0, abs=RATIO_RESOLUTION_MV)
    assert figures["offset_mv"] == pytest.approx(2.3, abs=RATIO_RESOLUTION_MV)
    assert FAILURE not in lines
    assert OFF_PLAN not in lines


# a drift of 0.3 mV a position along the run, rising and falling
@pytest.mark.xfail(reason="listed miss: one compared step a run leaves the positions far from it with wide brackets, so five runs resolve eight different flips only to about 0.75 mV")
@pytest.mark.parametrize("rising", [True, False])
def test_most_and_least_of_the_positions(tmp_path, rising):
    position_mv = [0.6 + 0.3 * index for index in range(8)]
    if not rising:
        position_mv.reverse()
    figures, lines = run_deck(tmp_path, 1.2, position_mv)
    assert figures["threshold_offset_mv"] == pytest.approx(1.2, abs=RESOLUTION_MV)
    assert figures["ratio_offset_most_mv"] == pytest.approx(2.7, abs=RATIO_RESOLUTION_MV)
    assert figures["ratio_offset_least_mv"] == pytest.approx(0.6, abs=RATIO_RESOLUTION_MV)
    assert figures["ratio_drift_mv"] == pytest.approx(2.1, abs=RATIO_RESOLUTION_MV)
    assert figures["offset_mv"] == pytest.approx(2.7, abs=RATIO_RESOLUTION_MV)


@pytest.mark.parametrize("rising", [True, False])
def test_most_and_least_agree_with_the_printed_positions(tmp_path, rising):
    position_mv = [0.6 + 0.3 * index for index in range(8)]
    if not rising:
        position_mv.reverse()
    figures, lines = run_deck(tmp_path, 1.2, position_mv)
    printed = {}
    for line in lines:
        match = re.match(r"^comparator_offset: position (\d+) ratio flip ([-+0-9.eE]+) mV$", line)
        if match:
            printed[int(match.group(1))] = float(match.group(2))
    assert sorted(printed) == list(range(FIRST_COUNTED, RUN_CYCLES))
    assert max(printed.values()) > min(printed.values())
    assert figures["ratio_offset_most_mv"] == pytest.approx(max(printed.values()), abs=1e-6)
    assert figures["ratio_offset_least_mv"] == pytest.approx(min(printed.values()), abs=1e-6)
    assert figures["ratio_drift_mv"] == pytest.approx(max(printed.values()) - min(printed.values()), abs=1e-6)
    worst = max(abs(figures["threshold_offset_mv"]), *[abs(flip) for flip in printed.values()])
    assert figures["offset_mv"] == pytest.approx(worst, abs=1e-6)


# a run drifting down through zero
@pytest.mark.xfail(reason="listed miss: one compared step a run leaves the positions far from it with wide brackets, so five runs resolve eight different flips only to about 0.75 mV")
def test_worst_magnitude_of_a_negative_least(tmp_path):
    position_mv = [1.0, 0.5, 0.0, -0.5, -1.0, -1.5, -2.0, -2.5]
    figures, lines = run_deck(tmp_path, 0.4, position_mv)
    assert figures["ratio_offset_least_mv"] == pytest.approx(-2.5, abs=RATIO_RESOLUTION_MV)
    assert figures["offset_mv"] == pytest.approx(2.5, abs=RATIO_RESOLUTION_MV)


# The threshold flip 30 mV off the 150 mV step, or position 9's flip 7.3
# mV off the threshold's. The ratio flips of the first case lie inside the
# window that the threshold search leaves them.
@pytest.mark.parametrize("threshold_mv, position_mv", [
    (30.0, [24.0] * 8),
    (1.7, [1.7] * 5 + [9.0] + [1.7] * 2),
], ids=["threshold", "ratio_position"])
def test_no_offset_when_a_flip_leaves_its_window(tmp_path, threshold_mv, position_mv):
    figures, lines = run_deck(tmp_path, threshold_mv, position_mv)
    assert "threshold_offset_mv" in figures
    assert FAILURE in lines
    assert "offset_mv" not in figures


@pytest.mark.parametrize("ratio_rise", [11.5, 9.5], ids=["late", "early"])
def test_no_offset_when_ratio_leaves_the_plan(tmp_path, ratio_rise):
    figures, lines = run_deck(tmp_path, 1.7, [1.7] * 8, ratio_rise=ratio_rise)
    assert "threshold_offset_mv" in figures
    assert OFF_PLAN in lines
    assert "offset_mv" not in figures
