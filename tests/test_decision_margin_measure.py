# ------------------------------------------------------------------
# test_decision_margin_measure.py: margin searches on known flips
# ------------------------------------------------------------------

import math
import os

import pytest

from deck_figures import control_lines, deck_output, figures_in

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "decision_margin.sp")

PERIOD = 384.615e-9
REFERENCE = 0.45
CODE = 12

# OUT's step at high gain, and a code's worth at low gain
HIGH_MV = 150.0
UNIT_MV = 14.0
HELD_MV = CODE * UNIT_MV

# threshold search resolution, the bench's own
RESOLUTION_MV = 0.75

# eight halvings of a 0.36 uA trim window at 40 mV per uA give 0.06 mV
TRIM_MV_PER_UA = 40.0
RATIO_RESOLUTION_MV = 0.1

FAILURE = "decision_margin: a flip lies outside its search window"
OFF_PLAN = "decision_margin: RATIO does not follow the strobe plan"
ROW_FIGURES = ["margin_mv", "ratio_lower_margin_mv", "ratio_upper_margin_mv", "edge_lower_db", "edge_upper_db"]


def run_deck(tmp_path, level_a_mv, level_b_mv, offset_a_mv, offset_b_mv, lower_flip_mv, upper_flip_mv,
             ratio_rise=22.5):
    """Runs the bench's control section on a part that flips at known steps.

    Each threshold path flips its offset below the step, and each ratio step
    where the compared step reaches the given flip."""
    lower_scale = lower_flip_mv / HELD_MV
    upper_scale = upper_flip_mv / HELD_MV
    first_on, first_off = 23 * PERIOD + 5e-9, 25 * PERIOD + 5e-9
    second_on, second_off = 35 * PERIOD + 5e-9, 37 * PERIOD + 5e-9
    capture = " ".join(f"{time:.6e} {low} {time + 1e-9:.6e} {high}" for time, low, high in [
        (first_on, 0, 1.8), (first_off, 1.8, 0), (second_on, 0, 1.8), (second_off, 1.8, 0)])
    deck = "\n".join([
        "* decision margin measurement check",
        f".param period={PERIOD}",
        "",
        "* The comparator decides 1 while the step exceeds the selected",
        "* threshold level by more than that path's offset, or in the ratio",
        "* mode the step held at CAPTURE's fall times THSEL's scale. It",
        "* latches at STEER's fall.",
        ".subckt comparator STEP VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER DECISION",
        "B_vth VTH 0 V = v(THSEL) > 0.9 ? v(VTH_B) : v(VTH_A)",
        "S_capture STEP HELD CAPTURE 0 gate",
        "C_held HELD 0 1p",
        "B_sense SENSE 0 V = v(RATIO) > 0.9",
        f"+ ? v(STEP) - (v(THSEL) > 0.9 ? {upper_scale:.9f} : {lower_scale:.9f}) * v(HELD)",
        f"+ : v(STEP) - (v(THSEL) > 0.9 ? {1e-3 * offset_b_mv:.6e} : {1e-3 * offset_a_mv:.6e})"
        " - (v(VTREF) - v(VTH))",
        "S_latch SENSE LATCHED STEER 0 gate",
        "C_latch LATCHED 0 1p",
        "B_decision DECISION 0 V = v(LATCHED) > 0 ? 1.8 : 0",
        ".model gate sw vt=0.9 vh=0.1 ron=1 roff=1e12",
        ".ends comparator",
        "",
        "* OUT steps down while the injector would hold it, and the trim",
        "* current moves the step",
        ".subckt cmut_rx GAIN LOW_CODE TRIM THSEL RATIO CAPTURE STEER VTH_A VTH_B VTREF DECISION",
        "V_shape SHAPE 0 pulse(0 1 {period/2 + 5n} 20n 20n {period/2 + 15n} {period})",
        f"B_step STEP 0 V = (v(GAIN) > 0.9 ? {1e-3 * HIGH_MV:.6e} : {1e-3 * UNIT_MV:.6e} * v(LOW_CODE))"
        f" + {1e-3 * TRIM_MV_PER_UA:.6e} * v(TRIM)",
        "B_out OUT_CORE 0 V = 0.6 - v(STEP) * v(SHAPE)",
        "Xcomparator STEP VTH_A VTH_B VTREF THSEL RATIO CAPTURE STEER DECISION comparator",
        ".ends cmut_rx",
        "",
        "V_supply SUPPLY 0 1.8",
        "V_steer STEER 0 pulse(0 1.8 {period/2} 1n 1n {period/2 - 1n} {period})",
        f"V_ratio RATIO 0 pwl(0 0 {{{ratio_rise} * period + 5n}} 0 {{{ratio_rise} * period + 6n}} 1.8)",
        f"V_capture CAPTURE 0 pwl(0 0 {capture})",
        f"V_tref VTREF 0 {REFERENCE}",
        f"V_threshold_a VTH_A_SET 0 {REFERENCE - 1e-3 * level_a_mv:.6f}",
        f"V_threshold_b VTH_B_SET 0 {REFERENCE - 1e-3 * level_b_mv:.6f}",
        "V_trial_a VTH_A VTH_A_SET 0",
        "V_trial_b VTH_B VTH_B_SET 0",
        "V_gain GAIN 0 1.8",
        "V_thsel THSEL 0 0",
        f"V_low_code LOW_CODE 0 {CODE}",
        "V_trim TRIM 0 0",
        "Xdut GAIN LOW_CODE TRIM THSEL RATIO CAPTURE STEER VTH_A VTH_B VTREF DECISION cmut_rx",
        "",
        ".control",
        "set num_threads=1",
        *control_lines(DECK),
        ".endc",
        ".end",
    ])
    lines = deck_output(tmp_path, "decision_margin_check.sp", deck)
    return figures_in(lines), lines


def edge_db(flip_mv):
    return 20 * math.log10(CODE * flip_mv / HELD_MV)


# Levels 120 and 190 mV leave the low-gain VTH_B margin least, 135 and
# 205 mV the high-gain VTH_A margin. Margins run high A, high B, low A,
# low B. The ratio flips leave 6 and 9 mV to the 150 mV high-gain step,
# one way and then the other.
CASES = [
    dict(level_a_mv=120, level_b_mv=190, lower_flip_mv=144, upper_flip_mv=159,
         margins=(28.3, 42.5, 46.3, 24.5), least=24.5, ratio=(6, 9)),
    dict(level_a_mv=135, level_b_mv=205, lower_flip_mv=141, upper_flip_mv=156,
         margins=(13.3, 57.5, 31.3, 39.5), least=13.3, ratio=(9, 6)),
]


@pytest.mark.parametrize("case", CASES, ids=["low_b_least", "high_a_least"])
def test_margins_at_both_gains_and_in_the_ratio_steps(tmp_path, case):
    figures, lines = run_deck(tmp_path, case["level_a_mv"], case["level_b_mv"], 1.7, 2.5,
                              case["lower_flip_mv"], case["upper_flip_mv"])
    assert figures["step_high_mv"] == pytest.approx(HIGH_MV, abs=0.05)
    assert figures["step_low_mv"] == pytest.approx(HELD_MV, abs=0.05)
    assert figures["offset_high_mv"] == pytest.approx(1.7, abs=RESOLUTION_MV)
    assert figures["offset_low_mv"] == pytest.approx(1.7, abs=RESOLUTION_MV)
    assert figures["path_high_mv"] == pytest.approx(-0.8, abs=RESOLUTION_MV)
    assert figures["path_low_mv"] == pytest.approx(-0.8, abs=RESOLUTION_MV)

    names = ["margin_high_a_mv", "margin_high_b_mv", "margin_low_a_mv", "margin_low_b_mv"]
    for name, margin in zip(names, case["margins"]):
        assert figures[name] == pytest.approx(margin, abs=RESOLUTION_MV)
    assert figures["margin_mv"] == pytest.approx(case["least"], abs=RESOLUTION_MV)
    assert figures["wrong_decisions"] == 0

    assert figures["held_lower_mv"] == pytest.approx(HELD_MV, abs=0.05)
    assert figures["held_upper_mv"] == pytest.approx(HELD_MV, abs=0.05)
    assert figures["compared_lower_mv"] == pytest.approx(HIGH_MV, abs=0.05)
    assert figures["compared_upper_mv"] == pytest.approx(HIGH_MV, abs=0.05)
    assert figures["trim_mv_per_ua"] == pytest.approx(TRIM_MV_PER_UA, rel=1e-3)
    assert figures["ratio_lower_margin_mv"] == pytest.approx(case["ratio"][0], abs=RATIO_RESOLUTION_MV)
    assert figures["ratio_upper_margin_mv"] == pytest.approx(case["ratio"][1], abs=RATIO_RESOLUTION_MV)
    assert figures["edge_lower_db"] == pytest.approx(edge_db(case["lower_flip_mv"]), abs=0.01)
    assert figures["edge_upper_db"] == pytest.approx(edge_db(case["upper_flip_mv"]), abs=0.01)
    assert FAILURE not in lines
    assert OFF_PLAN not in lines


# the VTH_B path 20 mV off VTH_A's flip, or the upper step's flip at
# 15 mV, 0.375 uA of trim
@pytest.mark.parametrize("offset_b_mv, upper_flip_mv", [(21.7, 159), (2.5, 165)],
                         ids=["threshold_b", "ratio_upper"])
def test_no_margin_when_a_flip_leaves_its_window(tmp_path, offset_b_mv, upper_flip_mv):
    figures, lines = run_deck(tmp_path, 120, 190, 1.7, offset_b_mv, 144, upper_flip_mv)
    assert "margin_high_a_mv" in figures
    assert FAILURE in lines
    for name in ROW_FIGURES:
        assert name not in figures


# The VTH_A search measures a flip within 22.5 mV of the step and the VTH_B
# search one within 10.5 mV of VTH_A's flip: offsets just inside are
# measured with either sign, and just outside give no figure.
@pytest.mark.parametrize("offset_a_mv, offset_b_mv", [(21.0, 12.0), (-21.0, -12.0)],
                         ids=["positive", "negative"])
def test_offsets_near_the_window_edges_are_measured(tmp_path, offset_a_mv, offset_b_mv):
    figures, lines = run_deck(tmp_path, 120, 190, offset_a_mv, offset_b_mv, 144, 159)
    assert FAILURE not in lines
    assert figures["offset_high_mv"] == pytest.approx(offset_a_mv, abs=RESOLUTION_MV)
    assert figures["offset_low_mv"] == pytest.approx(offset_a_mv, abs=RESOLUTION_MV)
    assert figures["path_high_mv"] == pytest.approx(offset_a_mv - offset_b_mv, abs=RESOLUTION_MV)
    assert figures["path_low_mv"] == pytest.approx(offset_a_mv - offset_b_mv, abs=RESOLUTION_MV)


@pytest.mark.parametrize("offset_a_mv, offset_b_mv", [(23.5, 23.5), (1.7, 13.7), (1.7, -10.3)],
                         ids=["threshold_a", "path_above", "path_below"])
def test_offsets_just_outside_the_windows_give_no_margin(tmp_path, offset_a_mv, offset_b_mv):
    figures, lines = run_deck(tmp_path, 120, 190, offset_a_mv, offset_b_mv, 144, 159)
    assert FAILURE in lines
    for name in ROW_FIGURES:
        assert name not in figures


@pytest.mark.parametrize("ratio_rise", [23.5, 21.5], ids=["late", "early"])
def test_no_margin_when_ratio_leaves_the_plan(tmp_path, ratio_rise):
    figures, lines = run_deck(tmp_path, 120, 190, 1.7, 2.5, 144, 159, ratio_rise=ratio_rise)
    assert "margin_high_a_mv" in figures
    assert OFF_PLAN in lines
    for name in ROW_FIGURES:
        assert name not in figures
