# ------------------------------------------------------------------
# test_regulator_loop_measure.py: rail impedance figures on known tanks
# ------------------------------------------------------------------

import math
import os
import re

import numpy as np
import pytest

from deck_figures import deck_output, figures_in, lines_between

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "regulator_loop.sp")

# two parallel tanks in series, each at its resonance on the bench's grid
LOW_FREQUENCY, LOW_CAPACITANCE = 10e3, 100e-9
HIGH_FREQUENCY, HIGH_CAPACITANCE = 100e3, 10e-9


def measurement_lines():
    """The bench's own rail impedance lines, from the test source's start to its release."""
    return lines_between(DECK, "alter @I_rail[acmag] = 1", "alter @I_rail[acmag] = 0")


def inductance(frequency, capacitance):
    return 1 / ((2 * math.pi * frequency) ** 2 * capacitance)


def tank_impedance(frequency, resistance, capacitance, resonance):
    admittance = (1 / resistance + 2j * math.pi * frequency * capacitance
                  + 1 / (2j * math.pi * frequency * inductance(resonance, capacitance)))
    return 1 / admittance


def rail(frequency, low_resistance, high_resistance):
    return np.abs(tank_impedance(frequency, low_resistance, LOW_CAPACITANCE, LOW_FREQUENCY)
                  + tank_impedance(frequency, high_resistance, HIGH_CAPACITANCE, HIGH_FREQUENCY))


def run_tanks(tmp_path, low_resistance, high_resistance, source="I_rail 0 VREG_CORE dc 0 ac 0"):
    deck = "\n".join([
        "* rail impedance measurement check",
        source,
        f"R_low  VREG_CORE MID {low_resistance}",
        f"C_low  VREG_CORE MID {LOW_CAPACITANCE}",
        f"L_low  VREG_CORE MID {inductance(LOW_FREQUENCY, LOW_CAPACITANCE)}",
        f"R_high MID 0 {high_resistance}",
        f"C_high MID 0 {HIGH_CAPACITANCE}",
        f"L_high MID 0 {inductance(HIGH_FREQUENCY, HIGH_CAPACITANCE)}",
        ".control",
        "set num_threads=1",
        *measurement_lines(),
        "echo \"control_end = 1\"",
        ".endc",
        ".end",
    ])
    lines = deck_output(tmp_path, "tanks.sp", deck)
    # the deck must run through the bench's lines, so a crash never reads as a missing figure
    assert figures_in(lines).get("control_end") == 1
    figures = {}
    for line in lines:
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s+(at|with)=", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("low_resistance, high_resistance", [(500, 800), (800, 500)])
def test_rail_peak_takes_the_higher_tank_in_either_order(tmp_path, low_resistance, high_resistance):
    figures = run_tanks(tmp_path, low_resistance, high_resistance)
    grid = np.logspace(3, 6, 151)
    expected = rail(grid, low_resistance, high_resistance)
    assert figures["rail_peak_ohm"] == pytest.approx(expected.max(), rel=1e-3)
    assert figures["rail_peak_hz"] == pytest.approx(grid[np.argmax(expected)], rel=1e-3)
    higher = LOW_FREQUENCY if low_resistance > high_resistance else HIGH_FREQUENCY
    assert figures["rail_peak_hz"] == pytest.approx(higher, rel=1e-3)


def test_rail_impedance_reads_the_band_alone(tmp_path):
    figures = run_tanks(tmp_path, 500, 800)
    band = np.logspace(np.log10(1.3e6), np.log10(3.9e6), 400)
    assert figures["rail_impedance_ohm"] == pytest.approx(rail(band, 500, 800).max(), rel=2e-2)
    assert figures["rail_impedance_ohm"] < 20


@pytest.mark.parametrize("source", ["R_other VREG_CORE 0 1g", "I_rail 0 OTHER dc 0 ac 0"])
def test_rail_figures_are_missing_when_the_source_misses_the_rail(tmp_path, source):
    figures = run_tanks(tmp_path, 500, 800, source)
    for name in ("rail_impedance_ohm", "rail_peak_ohm", "rail_peak_hz"):
        assert name not in figures
