# ------------------------------------------------------------------
# test_well_bias_measure.py: well bias measurement on known levels
# ------------------------------------------------------------------

import os

import pytest

from deck_figures import run_deck as deck_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "well_bias.sp")

SUPPLY = 1.8


def measurement_lines():
    """The bench's own lines from the transient to the end of its control section."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    stop = next(i for i, line in enumerate(lines) if line.startswith(".endc"))
    return lines[start:stop]


def run_deck(tmp_path, well, with_well=True):
    """Runs the measurement on VNW given as PWL pairs (time, volts below VDD)."""
    points = " ".join(f"{time:.6e} {SUPPLY - below:.6f}" for time, below in well)
    inner = [f"V_well VNW 0 pwl({points})"] if with_well else ["R_other OTHER 0 1k"]
    deck = "\n".join([
        "* well bias measurement check",
        ".subckt channel",
        *inner,
        ".ends channel",
        f"V_supply VDD 0 {SUPPLY}",
        "Xdut channel",
        ".control",
        "set num_threads=1",
        *measurement_lines(),
        ".endc",
        ".end",
    ])
    return deck_figures(tmp_path, "well_bias_check.sp", deck)


def test_well_falling_in_test_mode(tmp_path):
    figures = run_deck(tmp_path, [(0, 0.2e-3), (120e-6, 0.2e-3), (150e-6, 3.2e-3), (240e-6, 3.2e-3)])
    assert figures["vnw_receive_mv"] == pytest.approx(0.2, abs=0.01)
    assert figures["vnw_drop_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["vnw_shift_mv"] == pytest.approx(3.0, abs=0.01)


def test_well_rising_in_test_mode(tmp_path):
    figures = run_deck(tmp_path, [(0, 4e-3), (120e-6, 4e-3), (150e-6, 2e-3), (240e-6, 2e-3)])
    assert figures["vnw_receive_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["vnw_drop_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["vnw_shift_mv"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("moving", ["receive", "test"])
def test_no_shift_while_the_well_still_moves(tmp_path, moving):
    if moving == "receive":
        well = [(0, 0), (120e-6, 1.2e-3), (150e-6, 3e-3), (240e-6, 3e-3)]
    else:
        well = [(0, 0), (120e-6, 0), (240e-6, 3e-3)]
    figures = run_deck(tmp_path, well)
    assert figures["well_drift_mv"] > 0.05
    assert "vnw_shift_mv" not in figures


def test_no_shift_without_the_well_node(tmp_path):
    figures = run_deck(tmp_path, [], with_well=False)
    assert "vnw_shift_mv" not in figures
    assert "vnw_receive_mv" not in figures
