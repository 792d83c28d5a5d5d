# ------------------------------------------------------------------
# test_strobe_measure.py: strobe bench measurement on known edges
# ------------------------------------------------------------------

import os

import pytest

from deck_figures import run_deck as deck_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "strobe.sp")

# STEER falls at these times in the bench, and the measurement waits for them
FIRST_FALL = 1.923e-6
SECOND_FALL = 2.3077e-6


def measurement_lines():
    """The bench's own lines from the half-supply level to the last echo."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let half_supply"))
    stop = max(i for i, line in enumerate(lines) if line.startswith("echo"))
    return lines[start:stop + 1]


def edge(time, low_first):
    first, second = (0, 1.8) if low_first else (1.8, 0)
    return f"{time:.6e} {first} {time + 1e-10:.6e} {second}"


def run_deck(tmp_path, decide_zero, decide_one, release_zero, release_one, decision_rises=True):
    steer = f"pwl(0 1.8 {edge(FIRST_FALL, False)} {edge(FIRST_FALL + 0.19e-6, True)} {edge(SECOND_FALL, False)})"
    fall_at = FIRST_FALL + decide_zero
    rise_at = SECOND_FALL + decide_one
    decision = f"pwl(0 1.8 {edge(fall_at, False)}"
    decision += f" {edge(rise_at, True)})" if decision_rises else ")"
    gate = (f"pwl(0 0 {edge(FIRST_FALL + release_zero, True)} {edge(FIRST_FALL + 0.19e-6, False)}"
            f" {edge(SECOND_FALL + release_one, True)})")
    deck = "\n".join([
        "* strobe measurement check",
        ".subckt injector",
        f"V_gate GI3 0 {gate}",
        ".ends injector",
        ".subckt channel",
        "Xinjector injector",
        ".ends channel",
        "V_supply SUPPLY 0 1.8",
        f"V_steer STEER 0 {steer}",
        f"V_decision DECISION 0 {decision}",
        "Xdut channel",
        ".control",
        "set num_threads=1",
        "tran 0.1n 2.4u 0 0.1n",
        *measurement_lines(),
        ".endc",
        ".end",
    ])
    return deck_figures(tmp_path, "strobe_check.sp", deck)


@pytest.mark.parametrize("zero_slower", [True, False])
def test_strobe_takes_the_slower_decision_and_earlier_release(tmp_path, zero_slower):
    decide = (9e-9, 6e-9) if zero_slower else (6e-9, 9e-9)
    release = (45e-9, 40e-9) if zero_slower else (40e-9, 45e-9)
    figures = run_deck(tmp_path, decide[0], decide[1], release[0], release[1])
    assert figures["decision_ns"] == pytest.approx(9.0, abs=0.2)
    assert figures["release_ns"] == pytest.approx(40.0, abs=0.2)
    assert figures["strobe_margin_ns"] == pytest.approx(31.0, abs=0.3)


def test_strobe_margin_goes_negative_when_release_comes_first(tmp_path):
    figures = run_deck(tmp_path, 30e-9, 30e-9, 12e-9, 12e-9)
    assert figures["strobe_margin_ns"] == pytest.approx(-18.0, abs=0.3)


def test_strobe_gives_no_figure_without_a_decision_edge(tmp_path):
    figures = run_deck(tmp_path, 6e-9, 9e-9, 40e-9, 45e-9, decision_rises=False)
    assert "strobe_margin_ns" not in figures
    assert "decision_ns" not in figures
