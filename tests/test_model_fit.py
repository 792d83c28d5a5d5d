# ------------------------------------------------------------------
# test_model_fit.py: known answers for the model fit and tone measure
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

MODEL = os.path.join(os.path.dirname(__file__), "..", "model")
sys.path.insert(0, MODEL)
import bench  # noqa: E402
import fit  # noqa: E402
import sweeps  # noqa: E402
from fit import FitError  # noqa: E402

HIGH = {"zt": 150e3, "f0": 15e6, "zeta": 1.5}
LOW = {"zt": 14e3, "f0": 50e6, "zeta": 0.7}
WHITE, CORNER = 0.36e-12, 2.4e6


# ------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------

def log_sweep(points_per_decade=100, start=1e5, stop=2e7):
    count = int(round(points_per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_out(path, frequency, transimpedance):
    """wrdata of v(out) for 1 A into IN, so OUT is -Zt."""
    out = -np.asarray(transimpedance)
    write_table(path, ["frequency", "v(out)", "v(out)"], [frequency, out.real, out.imag])


def write_runs(folder, high=HIGH, low=LOW, white=WHITE, corner=CORNER):
    frequency = log_sweep()
    point = np.array([2.5e6, 2.6e6, 2.7e6])
    for name, loop in (("high", high), ("low", low)):
        write_out(os.path.join(folder, f"ac_{name}.txt"), frequency,
                  fit.two_pole(frequency, loop["zt"], loop["f0"], loop["zeta"]))
        write_out(os.path.join(folder, f"point_{name}.txt"), point,
                  fit.two_pole(point, loop["zt"], loop["f0"], loop["zeta"]))
    write_table(os.path.join(folder, "rest_high.txt"), ["supply", "v(out)", "v(in)"],
                [[1.8], [0.544], [0.5445]])
    noise_frequency = log_sweep(50)
    write_table(os.path.join(folder, "noise_density.txt"), ["frequency", "inoise_spectrum"],
                [noise_frequency, fit.noise_density(noise_frequency, white, corner)])
    write_table(os.path.join(folder, "noise_total.txt"), ["onoise_total", "inoise_total"],
                [[1e-4], [fit.band_noise(white, corner)]])


def run_fitter(folder):
    return subprocess.run([sys.executable, os.path.join(MODEL, "fit.py"), str(folder)],
                          capture_output=True, text=True)


NEEDED = {"ac_low.txt": "v(out)", "noise_density.txt": "inoise_spectrum",
          "noise_total.txt": "inoise_total", "rest_high.txt": "v(out)"}


# ------------------------------------------------------------------
# Two-pole and noise fits
# ------------------------------------------------------------------

@pytest.mark.parametrize("loop", [HIGH, LOW, {"zt": 1e5, "f0": 8e6, "zeta": 3.0}])
def test_two_pole_fitted_back(loop):
    frequency = log_sweep()
    response = fit.two_pole(frequency, loop["zt"], loop["f0"], loop["zeta"])
    result = fit.fit_two_pole(frequency, response)
    assert result["zt"] == pytest.approx(loop["zt"], rel=1e-3)
    assert result["f0"] == pytest.approx(loop["f0"], rel=1e-2)
    assert result["zeta"] == pytest.approx(loop["zeta"], rel=1e-2)
    assert result["band_error_db"] < 1e-3


def test_two_pole_weighted_to_band():
    # an extra pole at 40 MHz bends the response out of band only
    frequency = log_sweep()
    response = fit.two_pole(frequency, **HIGH) / (1 + 1j * frequency / 40e6)
    result = fit.fit_two_pole(frequency, response)
    at_tone = fit.two_pole(fit.TONE_HZ, result["zt"], result["f0"], result["zeta"])
    expected = fit.two_pole(fit.TONE_HZ, **HIGH) / (1 + 1j * fit.TONE_HZ / 40e6)
    assert abs(20 * math.log10(abs(at_tone / expected))) < 0.02


def test_noise_fitted_back():
    frequency = log_sweep(50)
    white, corner = fit.fit_noise(frequency, fit.noise_density(frequency, WHITE, CORNER))
    assert white == pytest.approx(WHITE, rel=1e-4)
    assert corner == pytest.approx(CORNER, rel=1e-4)


def test_band_noise_against_sum():
    frequency = np.linspace(1.3e6, 3.9e6, 200001)
    power = fit.noise_density(frequency, WHITE, CORNER) ** 2
    summed = math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    assert fit.band_noise(WHITE, CORNER) == pytest.approx(summed, rel=1e-6)


def test_noise_that_falls_is_refused():
    frequency = log_sweep(50)
    with pytest.raises(FitError):
        fit.fit_noise(frequency, WHITE * (1 + 1e6 / frequency))


# ------------------------------------------------------------------
# Whole run folders
# ------------------------------------------------------------------

def test_runs_fitted_back(tmp_path):
    write_runs(tmp_path)
    parameters, spice = fit.fit_runs(tmp_path)
    assert parameters["zt_high_ohm"] == pytest.approx(HIGH["zt"], rel=1e-3)
    assert parameters["zt_low_ohm"] == pytest.approx(LOW["zt"], rel=1e-3)
    assert parameters["f0_low_hz"] == pytest.approx(LOW["f0"], rel=1e-2)
    assert parameters["zeta_high"] == pytest.approx(HIGH["zeta"], rel=1e-2)
    assert parameters["noise_white"] == pytest.approx(WHITE, rel=1e-4)
    assert parameters["noise_corner_hz"] == pytest.approx(CORNER, rel=1e-4)
    assert parameters["out_rest_v"] == pytest.approx(0.544)
    expected_step = 20 * math.log10(abs(fit.two_pole(2.6e6, **HIGH) / fit.two_pole(2.6e6, **LOW)))
    assert spice["spice_gain_step_db"] == pytest.approx(expected_step, abs=1e-6)
    assert fit.fitted_figures(parameters)["in_rms_na"] == pytest.approx(spice["spice_in_rms_na"],
                                                                         rel=1e-4)


def test_gains_in_either_order(tmp_path):
    # a larger low-gain value must be refused, whichever loop carries it
    write_runs(tmp_path, high=HIGH, low={**LOW, "zt": 1.2 * HIGH["zt"]})
    with pytest.raises(FitError, match="not above"):
        fit.fit_runs(tmp_path)
    write_runs(tmp_path, high=LOW, low=HIGH)
    with pytest.raises(FitError, match="not above"):
        fit.fit_runs(tmp_path)


def test_reversed_frequency_column(tmp_path):
    frequency = log_sweep()[::-1]
    write_out(tmp_path / "ac.txt", frequency, fit.two_pole(frequency, **HIGH))
    result = fit.fit_two_pole(*fit.read_response(tmp_path / "ac.txt"))
    assert result["zt"] == pytest.approx(HIGH["zt"], rel=1e-3)
    assert result["f0"] == pytest.approx(HIGH["f0"], rel=1e-2)


def test_non_inverting_response_refused(tmp_path):
    frequency = log_sweep()
    write_out(tmp_path / "ac.txt", frequency, -fit.two_pole(frequency, **HIGH))
    with pytest.raises(FitError, match="does not fall"):
        fit.fit_two_pole(*fit.read_response(tmp_path / "ac.txt"))


def test_fitter_writes_parameters(tmp_path):
    write_runs(tmp_path)
    result = run_fitter(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "zt_high_ohm = " in result.stdout
    with open(tmp_path / "model.vc") as handle:
        arguments = handle.read()
    assert "-GZT_HIGH_OHM=1.5" in arguments and "-GNOISE_ON=0" in arguments


def test_fitter_exit_status_on_missing_file(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "ac_high.txt").unlink()
    result = run_fitter(tmp_path)
    assert result.returncode == 1
    assert "ac_high.txt" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short_row", "no_column"])
@pytest.mark.parametrize("name", sorted(NEEDED))
def test_fitter_fails_on_bad_file(tmp_path, capsys, name, damage):
    write_runs(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[1] = lines[1].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short_row":
        lines[1] = " ".join(lines[1].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[0] = lines[0].replace(NEEDED[name], "v(other)")
        path.write_text("\n".join(lines) + "\n")
    assert fit.main(["fit.py", str(tmp_path)]) != 0
    assert "fit:" in capsys.readouterr().err


# ------------------------------------------------------------------
# Tone measurement
# ------------------------------------------------------------------

def sine(amplitude, count=20000, step=1e-9, frequency=2.6e6, phase=0.3, offset=0.5):
    time = step * np.arange(count)
    return offset + amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_tone_amplitude_known():
    amplitude, _ = fit.tone_amplitude(sine(0.1234), 1e-9, 2.6e6)
    assert abs(20 * math.log10(amplitude / 0.1234)) < 0.01


def test_tone_amplitude_factor_of_two():
    small, _ = fit.tone_amplitude(sine(0.05), 1e-9, 2.6e6)
    large, _ = fit.tone_amplitude(sine(0.10), 1e-9, 2.6e6)
    assert 20 * math.log10(large / small) == pytest.approx(6.0206, abs=0.01)


def test_tone_amplitude_ignores_harmonic():
    samples = sine(0.1) + 0.02 * np.sin(2 * math.pi * 5.2e6 * 1e-9 * np.arange(20000))
    amplitude, _ = fit.tone_amplitude(samples, 1e-9, 2.6e6)
    assert amplitude == pytest.approx(0.1, rel=1e-6)


def test_tone_amplitude_needs_whole_periods():
    with pytest.raises(FitError, match="whole"):
        fit.tone_amplitude(sine(0.1, count=20100), 1e-9, 2.6e6)
    with pytest.raises(FitError):
        fit.tone_amplitude([], 1e-9, 2.6e6)


def test_record_length_for_tone():
    assert bench.record_steps_for(2.6e6, 1e-9, 52) == 20000
    assert bench.record_steps_for(2.6e6, 1e-9, 50) == 20000


def write_record(path, rows):
    write_table(path, ["gain_hi", "i_in", "out"], list(zip(*rows)))


def test_tone_transimpedance_from_record(tmp_path):
    current = sine(1e-6, offset=0.0)
    rows = [(1, i, 0.544 - 150e3 * i) for i in current] + [(0, i, 0.544 - 15e3 * i) for i in current]
    write_record(tmp_path / "tone.txt", rows)
    records = bench.read_record(tmp_path / "tone.txt", len(current))
    zt = bench.tone_transimpedance(records, 1e-9, 2.6e6)
    assert zt["high"] == pytest.approx(150e3, rel=1e-9)
    assert zt["low"] == pytest.approx(15e3, rel=1e-9)


def test_record_with_gains_swapped_refused(tmp_path):
    current = sine(1e-6, count=5000, offset=0.0)
    rows = [(0, i, 0.5) for i in current] + [(1, i, 0.5) for i in current]
    write_record(tmp_path / "tone.txt", rows)
    with pytest.raises(FitError, match="out of place"):
        bench.read_record(tmp_path / "tone.txt", len(current))


# ------------------------------------------------------------------
# Noise record measurement
# ------------------------------------------------------------------

def test_welch_density_of_white_record():
    # variance 1/(2T) is a one-sided density of 1 per Hz
    step = 1e-9
    samples = np.random.default_rng(7).normal(0, math.sqrt(1 / (2 * step)), 2 ** 18)
    frequency, power = sweeps.welch_density(samples, step, 2 ** 12)
    band = (frequency > 1e6) & (frequency < 4e8)
    assert np.mean(power[band]) == pytest.approx(1.0, rel=0.02)
    assert np.mean(sweeps.welch_density(2 * samples, step, 2 ** 12)[1][band]) == pytest.approx(
        4.0, rel=0.02)


def test_band_integral_of_flat_density():
    frequency = np.linspace(0, 2e7, 1311)
    value = sweeps.band_integral(frequency, np.full_like(frequency, 0.5e-12))
    assert value == pytest.approx(0.5e-12 * math.sqrt(2.6e6), rel=1e-9)


def test_band_integral_against_closed_form():
    frequency = np.linspace(0, 2e7, 20001)
    value = sweeps.band_integral(frequency, fit.noise_density(frequency, WHITE, CORNER))
    assert value == pytest.approx(fit.band_noise(WHITE, CORNER), rel=1e-5)


def test_discrete_response_exact_at_tone():
    parameters = {"zt_high_ohm": HIGH["zt"], "f0_high_hz": HIGH["f0"], "zeta_high": HIGH["zeta"]}
    discrete = sweeps.discrete_response(parameters, "high", [fit.TONE_HZ, 2e7])
    analog = fit.two_pole([fit.TONE_HZ, 2e7], **HIGH)
    assert discrete[0] == pytest.approx(analog[0], rel=1e-12)
    assert abs(discrete[1]) < abs(analog[1])
