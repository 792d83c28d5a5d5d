# ------------------------------------------------------------------
# test_measure.py: known answers for the bench measurements
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_complex(path, scale_name, scale, vectors):
    names, columns = [scale_name], [scale]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    write_table(path, names, columns)


def probe_runs(frequency, transconductance=2e-3, output_resistance=20e3,
               load_resistance=250e3, feedback_resistance=150e3, input_capacitance=6.5e-12):
    """Nodal solution of a gm stage in a resistive feedback loop with the probe between A and B."""
    voltage_run, current_run = [], []
    for value in frequency:
        s = 2j * math.pi * value
        # unknowns: v_in, v_a, v_b, probe current from B into A
        matrix = np.array([
            [1 / feedback_resistance + s * input_capacitance, 0, -1 / feedback_resistance, 0],
            [transconductance, 1 / output_resistance, 0, -1],
            [-1 / feedback_resistance, 0, 1 / load_resistance + 1 / feedback_resistance, 1],
            [0, -1, 1, 0],
        ], dtype=complex)
        voltage_run.append(np.linalg.solve(matrix, [0, 0, 0, 1]))
        current_run.append(np.linalg.solve(matrix, [0, 0, 1, 0]))
    return np.array(voltage_run), np.array(current_run)


def expected_loop(frequency, transconductance=2e-3, output_resistance=20e3,
                  load_resistance=250e3, feedback_resistance=150e3, input_capacitance=6.5e-12):
    s = 2j * math.pi * np.asarray(frequency)
    input_impedance = 1 / (s * input_capacitance)
    load = 1 / (1 / load_resistance + 1 / (feedback_resistance + input_impedance))
    driver_load = 1 / (1 / output_resistance + 1 / load)
    return transconductance * driver_load * input_impedance / (feedback_resistance + input_impedance)


def write_loop(folder, name, frequency, gain):
    """Probe runs of an ideal voltage driver, whose loop gain is -driver / load."""
    write_complex(folder / f"{name}_voltage.txt", "frequency", frequency,
                  {"driver": -gain, "load": np.ones_like(gain)})
    write_complex(folder / f"{name}_current.txt", "frequency", frequency,
                  {"probe_current": np.full_like(gain, 1 - 1e-12)})


def dip_loop(frequency):
    """Notch to 0.15 at 1 MHz and an all-pass lag: two crossings, the first the worse.

    The all-pass lag stays short of 180 degrees, so the loop is stable, as a
    delay with a gain of 3 would not be.
    """
    x = np.asarray(frequency) / 1e6
    notch = (1 - x ** 2 + 2j * 0.05 * x) / (1 - x ** 2 + 2j * 1.0 * x)
    return 3 * notch * (1 - 1j * x) / (1 + 1j * x)


def band_loop(frequency):
    """Band-pass loop: rises through one at 100 Hz, falls through it near 17 MHz."""
    s = 1j * np.asarray(frequency)
    return 100 * (s / 1e4) / ((1 + s / 1e4) * (1 + s / 1e6) * (1 + s / 3e6))


def reference_crossings(loop, low, high):
    """Crossings and margins of a loop from a fine grid and its exact phase."""
    fine = np.logspace(math.log10(low), math.log10(high), 400001)
    level = np.log(np.abs(loop(fine)))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        phase = math.degrees(np.angle(loop(fine[index])))
        found.append((fine[index], 180 - abs((phase + 180) % 360 - 180)))
    return found


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def square(time, frequency):
    return (np.mod(time * frequency, 1.0) < 0.5).astype(float)


def frame_waveforms(bits, frequency=2.6e6, level=1.8, lead_cycles=3):
    """Clock, DONE and SDO as the sequencer drives them: data moves on rising edges."""
    period = 1 / frequency
    time = np.arange(0, (lead_cycles + len(bits) + 3) * period, period / 200)
    cycle = np.floor(time / period).astype(int)
    clock = square(time, frequency) * level
    index = cycle - lead_cycles
    inside = (index >= 0) & (index < len(bits))
    done = inside * level
    sdo = np.zeros_like(time)
    sdo[inside] = np.array(bits)[index[inside]] * level
    return time, clock, done, sdo


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_complex(path, "frequency", [1e3, 1e4], {"v(out)": np.array([1 + 2j, 3 - 4j])})
    columns = measure.read_table(path)
    assert columns["v(out)"][1] == 3 - 4j
    assert list(columns["frequency"]) == [1e3, 1e4]


def test_read_table_row_count(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(out) v(in)\n0.544 0.545\n")
    assert measure.read_table(path, min_rows=1)["v(out)"][0] == 0.544
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", min_rows=1)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "time v(out)\n0 1\n1e-9 nan\n",
    "time v(out)\n0 1\n1e-9 x\n",
    "time v(out)\n0 1\n1e-9\n",
    "time v(out)\n0 1\n",
    "",
])
def test_read_table_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def test_harmonic_amplitudes_and_thd():
    frequency = 2.6e6
    time = np.linspace(0, 20 / frequency, 40001)
    phase = 2 * math.pi * frequency * time
    wave = 0.5 + 0.2 * np.sin(phase) + 0.002 * np.sin(2 * phase + 0.3) + 0.001 * np.cos(3 * phase)
    amplitude = measure.harmonics(time, wave, frequency, 10)
    assert amplitude[0] == pytest.approx(0.2, rel=1e-3)
    assert amplitude[1] == pytest.approx(0.002, rel=1e-2)
    assert amplitude[2] == pytest.approx(0.001, rel=1e-2)
    expected = 20 * math.log10(math.hypot(0.01, 0.005))
    assert measure.thd_db(time, wave, frequency, 10) == pytest.approx(expected, abs=0.05)


def test_thd_tells_a_doubled_harmonic():
    frequency = 1e6
    time = np.linspace(0, 8 / frequency, 20001)
    phase = 2 * math.pi * frequency * time
    small = measure.thd_db(time, np.sin(phase) + 0.01 * np.sin(2 * phase), frequency, 6)
    large = measure.thd_db(time, np.sin(phase) + 0.02 * np.sin(2 * phase), frequency, 6)
    assert small == pytest.approx(-40.0, abs=0.05)
    assert large == pytest.approx(-33.98, abs=0.05)


def test_harmonics_refuse_a_short_record():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(time, np.sin(time), 1e6, 5)


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def test_loop_gain_matches_the_analytic_loop():
    frequency = np.logspace(3, 9, 61)
    voltage_run, current_run = probe_runs(frequency)
    gain = measure.loop_gain(voltage_run[:, 1], voltage_run[:, 2], current_run[:, 3])
    assert np.allclose(gain, expected_loop(frequency), rtol=1e-9)
    assert gain[0].real > 0


def test_loop_gain_at_a_gate_load_is_the_voltage_ratio():
    gain = measure.loop_gain(np.array([-50.0 + 5j]), np.array([1.0 + 0j]), np.array([1.0 + 0j]))
    assert gain[0] == pytest.approx(50 - 5j)


def test_loop_gain_tells_a_reversed_probe_current():
    frequency = np.logspace(3, 9, 61)
    voltage_run, current_run = probe_runs(frequency)
    wrong = measure.loop_gain(voltage_run[:, 1], voltage_run[:, 2], -current_run[:, 3])
    assert not np.allclose(wrong, expected_loop(frequency), rtol=1e-2)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    fine = np.logspace(5, 7, 200001)
    magnitude = 1000 / np.abs((1 + 1j * fine / 1e3) * (1 + 1j * fine / 1e6))
    crossover = fine[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
    margin, found = measure.phase_margin(frequency, gain)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def test_phase_margin_refuses_a_loop_without_crossover():
    frequency = np.logspace(1, 6, 51)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1e9 / (1 + 1j * frequency / 1e3))


@pytest.mark.parametrize("loop, low, high, points, directions", [
    (dip_loop, 1e4, 1e8, 201, [True, False]),
    (band_loop, 1e1, 1e9, 401, [False, True]),
])
def test_unity_crossings_of_a_loop_with_two(loop, low, high, points, directions):
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    expected = reference_crossings(loop, low, high)
    found = measure.unity_crossings(frequency, loop(frequency))
    assert len(expected) == 2
    assert [down for _, _, down in found] == directions
    for (crossing, margin, _), (reference, reference_margin) in zip(found, expected):
        assert crossing == pytest.approx(reference, rel=0.01)
        assert margin == pytest.approx(reference_margin, abs=0.5)


def test_phase_margin_refuses_several_crossings():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(np.logspace(4, 8, 201), dip_loop(np.logspace(4, 8, 201)))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(np.logspace(1, 9, 401), band_loop(np.logspace(1, 9, 401)))


@pytest.mark.parametrize("name, loop, low, high, worst, falling", [
    ("dip", dip_loop, 1e4, 1e8, 0, 0),
    ("band", band_loop, 1e1, 1e9, 1, 1),
])
def test_loop_post_reports_the_worst_crossing(tmp_path, monkeypatch, capsys, name, loop, low, high, worst, falling):
    frequency = np.logspace(math.log10(low), math.log10(high), int(50 * math.log10(high / low)) + 1)
    write_loop(tmp_path, name, frequency, loop(frequency))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", name]) == 0
    printed = printed_figures(capsys)
    expected = reference_crossings(loop, low, high)
    margins = [margin for _, margin in expected]
    assert margins.index(min(margins)) == worst
    assert printed[f"{name}_crossings"] == 2
    assert printed[f"{name}_phase_margin_deg"] == pytest.approx(min(margins), abs=0.5)
    assert printed[f"{name}_crossover_khz"] == pytest.approx(expected[falling][0] / 1e3, rel=0.01)
    assert printed["phase_margin_deg"] == printed[f"{name}_phase_margin_deg"]


def test_loop_post_reads_the_dip_under_one(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(4, 8, 201)
    write_loop(tmp_path, "dip", frequency, dip_loop(frequency))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "dip"]) == 0
    printed = printed_figures(capsys)
    assert printed["dip_dip_gain"] == pytest.approx(0.15, rel=0.02)
    assert printed["dip_dc_gain"] == pytest.approx(abs(dip_loop(frequency[0])), rel=1e-6)
    assert printed["dip_crossover_khz"] == pytest.approx(reference_crossings(dip_loop, 1e4, 1e8)[0][0] / 1e3, rel=0.01)


@pytest.mark.parametrize("order", [("high", "low"), ("low", "high")])
def test_loop_post_takes_the_worse_loop(tmp_path, monkeypatch, capsys, order):
    frequency = np.logspace(1, 9, 401)
    gains = {"high": 1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e6)),
             "low": 1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e5))}
    for name, gain in gains.items():
        write_loop(tmp_path, name, frequency, gain)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", *order]) == 0
    printed = printed_figures(capsys)
    low_margin = printed["low_phase_margin_deg"]
    assert printed["high_phase_margin_deg"] > low_margin + 10
    assert printed["phase_margin_deg"] == low_margin


@pytest.mark.parametrize("order", [("dip", "band"), ("band", "dip")])
def test_loop_post_takes_the_worst_of_several_crossings_in_either_order(tmp_path, monkeypatch, capsys, order):
    frequency = np.logspace(1, 9, 401)
    write_loop(tmp_path, "dip", frequency, dip_loop(frequency))
    write_loop(tmp_path, "band", frequency, band_loop(frequency))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", *order]) == 0
    printed = printed_figures(capsys)
    band_worst = min(margin for _, margin in reference_crossings(band_loop, 1e1, 1e9))
    assert printed["dip_phase_margin_deg"] > printed["band_phase_margin_deg"] + 10
    assert printed["band_phase_margin_deg"] == pytest.approx(band_worst, abs=0.5)
    assert printed["phase_margin_deg"] == printed["band_phase_margin_deg"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "other_frequencies"])
def test_loop_post_fails_on_a_bad_run(tmp_path, monkeypatch, damage):
    frequency = np.logspace(1, 9, 401)
    write_loop(tmp_path, "high", frequency, band_loop(frequency))
    current_run = tmp_path / "high_current.txt"
    if damage == "missing":
        current_run.unlink()
    elif damage == "garbled":
        current_run.write_text("frequency probe_current probe_current\n1e1 1.0 0.0\n1e2 1.0\n")
    else:
        write_complex(current_run, "frequency", frequency * 1.1,
                      {"probe_current": np.full(len(frequency), 1 - 1e-12, dtype=complex)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop", "high"]) == 1


def test_loop_post_fails_without_a_loop_or_a_crossing(tmp_path, monkeypatch):
    frequency = np.logspace(1, 6, 51)
    write_loop(tmp_path, "flat", frequency, 0.5 / (1 + 1j * frequency / 1e3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop"]) == 1
    assert measure.main(["loop", "flat"]) == 1


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    tau = 1e-6
    time = np.linspace(0, 40e-6, 400001)
    level = 1.2 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, level, 0.0, 30e-6) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_refuses_an_unsettled_level():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(2 * math.pi * 1e6 * time) + 1.5, 0.0, 10e-6)


def startup_record(first, second, final=1.0, replica=1.0):
    """VREG rising to final from zero, again from zero at 30 us, beside a flat replica."""
    time = np.linspace(0, 60e-6, 600001)
    level = final * np.where(time < 30e-6, 1 - np.exp(-time / first),
                             1 - np.exp(-(time - 30e-6) / second))
    return time, level, np.full_like(time, replica)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_post_takes_the_longer_settling(tmp_path, monkeypatch, capsys, slow_first):
    fast, slow = 0.5e-6, 2e-6
    first, second = (slow, fast) if slow_first else (fast, slow)
    write_table(tmp_path / "startup.txt", ["time", "vreg", "replica"], startup_record(first, second))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "0:29e-6", "30e-6:end"]) == 0
    printed = printed_figures(capsys)
    assert printed["settle_us"] == pytest.approx(slow * math.log(100) * 1e6, rel=0.01)


@pytest.mark.parametrize("final, replica", [(1.25, 1.238), (1.238, 1.25)])
def test_settle_post_reports_the_error_to_the_replica(tmp_path, monkeypatch, capsys, final, replica):
    write_table(tmp_path / "startup.txt", ["time", "vreg", "replica"],
                startup_record(1e-6, 1e-6, final, replica))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["settle", "0:29e-6", "30e-6:end"]) == 0
    printed = printed_figures(capsys)
    assert printed["vreg_final_v"] == pytest.approx(final, abs=1e-5)
    assert printed["replica_v"] == pytest.approx(replica, abs=1e-6)
    assert printed["vreg_error_mv"] == pytest.approx((final - replica) * 1e3, abs=0.02)


@pytest.mark.parametrize("damage", ["no_replica", "garbled", "missing", "no_window"])
def test_settle_post_fails_on_a_bad_record(tmp_path, monkeypatch, damage):
    path = tmp_path / "startup.txt"
    time, level, replica = startup_record(1e-6, 1e-6)
    arguments = ["settle", "0:29e-6", "30e-6:end"]
    if damage == "no_replica":
        write_table(path, ["time", "vreg"], [time, level])
    elif damage == "garbled":
        path.write_text("time vreg replica\n0 0 1.2\n1e-9 0.1\n")
    elif damage == "no_window":
        write_table(path, ["time", "vreg", "replica"], [time, level, replica])
        arguments = ["settle"]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(arguments) == 1


# ------------------------------------------------------------------
# Status word
# ------------------------------------------------------------------

@pytest.mark.parametrize("bits", [[1, 1, 1, 1, 1, 1, 1, 1, 0, 1], [0, 1, 0, 1, 1, 1, 1, 1, 0, 1],
                                  [0, 1, 1, 1, 1, 1, 0, 1, 0, 1], [0, 0, 1, 1, 0, 1, 1, 1, 0, 1]])
def test_status_word_reads_the_frame(bits):
    time, clock, done, sdo = frame_waveforms(bits)
    assert measure.status_word(time, clock, done, sdo, 0.9) == bits


def test_status_word_value_is_msb_first():
    assert measure.word_value([1, 0, 0, 0, 0, 0, 0, 1, 0, 1]) == 0x205
    assert measure.word_value([0, 0, 0, 0, 0, 0, 1, 1, 0, 1]) == 0x00D


def test_status_word_refuses_a_bad_frame():
    time, clock, done, sdo = frame_waveforms([1, 1, 1, 1, 1, 1, 1, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.status_word(time, clock, done, sdo, 0.9)


@pytest.mark.parametrize("bits", [[1, 1, 1, 1, 1, 1, 1, 0, 1], [1, 1, 1, 1, 1, 1, 0, 1]])
def test_status_word_refuses_a_short_frame(bits):
    time, clock, done, sdo = frame_waveforms(bits)
    with pytest.raises(measure.MeasureError):
        measure.status_word(time, clock, done, sdo, 0.9)


def test_status_post_reports_pass_and_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bits, mode, name, expected in [([1, 1, 1, 1, 1, 1, 1, 1, 0, 1], "pass", "pass", 1),
                                       ([0, 0, 1, 1, 1, 1, 1, 1, 0, 1], "fail", "fail_reported", 1),
                                       ([0, 1, 0, 1, 1, 1, 1, 1, 0, 1], "upper", "upper_step_failed", 1),
                                       ([0, 1, 1, 1, 1, 1, 0, 1, 0, 1], "upper", "upper_step_failed", 0),
                                       ([1, 1, 1, 1, 1, 1, 1, 1, 0, 1], "upper", "upper_step_failed", 0),
                                       ([0, 1, 1, 1, 1, 0, 1, 1, 0, 1], "ratio", "ratio_failed", 1),
                                       ([0, 1, 1, 1, 1, 1, 0, 1, 0, 1], "ratio", "ratio_failed", 1),
                                       ([1, 1, 1, 1, 1, 1, 1, 1, 0, 1], "ratio", "ratio_failed", 0),
                                       ([0, 0, 1, 1, 1, 1, 1, 1, 0, 1], "ratio", "ratio_failed", 0)]:
        time, clock, done, sdo = frame_waveforms(bits)
        write_table(tmp_path / "selftest.txt", ["time", "v(steer)", "v(done)", "v(sdo)"], [time, clock, done, sdo])
        assert measure.main(["status", mode, "0.9"]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed[name]) == expected


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "2.6e6", "4"]) == 1
    assert measure.main(["status", "pass", "0.9"]) == 1
    assert measure.main(["nothing"]) == 2


# ------------------------------------------------------------------
# Injector sweep
# ------------------------------------------------------------------

def write_sweep(path, currents, levels):
    codes = np.arange(len(currents), dtype=float)
    write_table(path, ["codes", "currents", "levels"], [codes, currents, levels])


@pytest.mark.parametrize("reverse", [False, True])
def test_injector_post_finds_the_worst_code(tmp_path, monkeypatch, capsys, reverse):
    currents = np.arange(16) * 1.0e-6
    bad, good = (3, 12) if not reverse else (12, 3)
    currents[bad] *= 1.06
    currents[good] *= 0.98
    levels = 0.55 + np.arange(16) * 1e-4
    write_sweep(tmp_path / "injector.txt", currents, levels)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["injector", "1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(6.0, rel=1e-6)
    assert int(float(printed["worst_code"])) == bad
    assert float(printed["in_excursion_mv"]) == pytest.approx(1.5, rel=1e-6)


def test_injector_post_tells_a_halved_unit(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path / "injector.txt", np.arange(16) * 0.5e-6, np.full(16, 0.55))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["injector", "1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(50.0, rel=1e-6)


def test_injector_post_refuses_a_sweep_without_code_zero(tmp_path, monkeypatch):
    path = tmp_path / "injector.txt"
    write_table(path, ["codes", "currents", "levels"], [np.arange(1, 16.0), np.arange(1, 16) * 1e-6, np.full(15, 0.55)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["injector", "1e-6"]) == 1


def test_unstable_loop_gets_a_negative_margin():
    frequency = np.logspace(1, 8, 701)
    s = 1j * frequency
    gain = 1000 / ((1 + s / 1e3) * (1 + s / 3e4) ** 2)
    fine = np.logspace(4, 7, 300001)
    magnitude = 1000 / np.abs((1 + 1j * fine / 1e3) * (1 + 1j * fine / 3e4) ** 2)
    crossover = fine[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(crossover / 1e3) + 2 * math.atan(crossover / 3e4))
    assert expected < -40
    assert measure.encirclements(frequency, gain) == 1
    margin, found = measure.phase_margin(frequency, gain)
    assert found == pytest.approx(crossover, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_stable_loops_do_not_encircle():
    frequency = np.logspace(1, 9, 801)
    s = 1j * frequency
    assert measure.encirclements(frequency, 1000 / ((1 + s / 1e3) * (1 + s / 1e6))) == 0
    assert measure.encirclements(frequency, band_loop(frequency)) == 0
    # passes -180 degrees only where the gain is under one
    assert measure.encirclements(frequency, 0.5 / (1 + s / 1e3) ** 3) == 0
    assert measure.encirclements(np.logspace(4, 8, 201), dip_loop(np.logspace(4, 8, 201))) == 0
