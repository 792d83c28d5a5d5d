#!/usr/bin/env python3
# ------------------------------------------------------------------
# sweeps.py: long model records against the transistor channel
# ------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import fit  # noqa: E402
from fit import FitError  # noqa: E402

CORNERS        = ["tt", "ss_cold", "ff_hot"]
SWEEP_POINTS   = 36
SWEEP_PERIODS  = 8
NOISE_STEPS    = 2 ** 21
NOISE_BLOCKS   = 8
NOISE_SEGMENT  = 2 ** 16
NOISE_SETTLE_S = 10e-6


# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------

def transistor_runs(config, corner, folder):
    """The model bench under signoff sim. Its run folder holds the ac and
    noise results and the fit."""
    out = os.path.join(folder, "signoff")
    command = ["signoff", "sim", config, "model", "--corner", corner, "--out", out]
    with open(os.path.join(folder, "signoff.log"), "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    runs = os.path.join(out, "spec", "model", corner)
    if not os.path.isdir(runs):
        raise FitError(f"signoff sim wrote no run folder (status {status}), see {folder}/signoff.log")
    return runs, status


def interpolate(frequency, response, at):
    """Complex response at `at`, linear in log frequency, inside the sweep only."""
    at = np.asarray(at, dtype=float)
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise FitError("interpolation outside the transistor sweep")
    position = np.log(frequency)
    return (np.interp(np.log(at), position, response.real)
            + 1j * np.interp(np.log(at), position, response.imag))


# ------------------------------------------------------------------
# Model responses
# ------------------------------------------------------------------

def discrete_response(parameters, setting, frequency, step=bench.STEP_S):
    """Zt of the model's bilinear step, pre-warped at 2.6 MHz."""
    half_step = math.tan(math.pi * fit.TONE_HZ * step) / (2 * math.pi * fit.TONE_HZ)
    analog = np.tan(math.pi * np.asarray(frequency) * step) / (2 * math.pi * half_step)
    return fit.two_pole(analog, parameters[f"zt_{setting}_ohm"], parameters[f"f0_{setting}_hz"],
                        parameters[f"zeta_{setting}"])


def sweep_frequencies(step=bench.STEP_S):
    """Log grid over 100 kHz to 20 MHz with 2.6 MHz on it, each frequency
    moved so that whole periods fill a whole number of steps."""
    targets = np.unique(np.append(np.logspace(5, math.log10(2e7), SWEEP_POINTS), fit.TONE_HZ))
    sweep = []
    for target in targets:
        if target == fit.TONE_HZ:
            steps = bench.record_steps_for(target, step, SWEEP_PERIODS)
            sweep.append((target, steps))
            continue
        steps = int(round(SWEEP_PERIODS / (target * step)))
        sweep.append((SWEEP_PERIODS / (steps * step), steps))
    return sweep


def tone_sweep(binary, folder, parameters):
    settle = bench.settle_steps_for(parameters, bench.STEP_S)
    rows = []
    for frequency, steps in sweep_frequencies():
        record = os.path.join(folder, "sweep_tone.txt")
        bench.run_tone(binary, record, frequency, bench.TONE_A, settle, steps)
        zt = bench.tone_transimpedance(bench.read_record(record, steps), bench.STEP_S, frequency)
        rows.append((frequency, zt["high"], zt["low"]))
    os.remove(record)
    return np.array(rows)


def welch_density(samples, step, segment):
    """One-sided density of a record, Hann windows with half overlap."""
    samples = np.asarray(samples, dtype=float) - np.mean(samples)
    if len(samples) < 2 * segment:
        raise FitError("noise record shorter than two segments")
    window = np.hanning(segment)
    starts = range(0, len(samples) - segment + 1, segment // 2)
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        power += np.abs(np.fft.rfft(window * samples[start:start + segment])) ** 2
    power *= 2 * step / (np.sum(window ** 2) * len(starts))
    power[0] /= 2
    return np.fft.rfftfreq(segment, step), power


def band_integral(frequency, density, band=fit.BAND_HZ):
    """sqrt of the integral of density^2 over the band, trapezoids with the
    edges interpolated."""
    inside = (frequency > band[0]) & (frequency < band[1])
    grid = np.concatenate([[band[0]], frequency[inside], [band[1]]])
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid)))


def noise_record(folder, parameters, seed):
    """Input-referred density of a seeded model record at high gain."""
    arguments = fit.write_parameters(parameters, folder, seed=seed, noise_on=True)
    binary = bench.build_model(folder, arguments, "noise_tb")
    record = os.path.join(folder, "noise_record.txt")
    settle = int(math.ceil(NOISE_SETTLE_S / bench.STEP_S))
    bench.run_tone(binary, record, fit.TONE_HZ, 0.0, settle, NOISE_STEPS, gains=1)
    out = bench.read_record(record, NOISE_STEPS, gains=1)["high"][1]
    os.remove(record)

    def referred(samples):
        frequency, power = welch_density(samples, bench.STEP_S, NOISE_SEGMENT)
        keep = (frequency >= 1e5) & (frequency <= 2e7)
        response = discrete_response(parameters, "high", frequency[keep])
        return frequency[keep], np.sqrt(power[keep]) / np.abs(response)

    # spread of the band power over blocks of the record gives its standard error
    blocks = [band_integral(*referred(block)) ** 2
              for block in np.array_split(out, NOISE_BLOCKS)]
    spread = np.std(blocks, ddof=1) / np.mean(blocks) / math.sqrt(NOISE_BLOCKS)
    frequency, density = referred(out)
    return frequency, density, 50 * spread


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

def write_csv(path, names, columns):
    with open(path, "w") as handle:
        handle.write(",".join(names) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def db(value):
    return 20 * np.log10(np.abs(value))


def corner_records(config, corner, folder, seed):
    work = os.path.join(folder, corner)
    os.makedirs(work, exist_ok=True)
    runs, status = transistor_runs(config, corner, work)
    parameters, spice = fit.fit_runs(runs)

    # transimpedance and gain step
    binary = bench.build_model(work, fit.write_parameters(parameters, work))
    sweep = tone_sweep(binary, work, parameters)
    frequency = sweep[:, 0]
    spice_high = interpolate(*fit.read_response(os.path.join(runs, "ac_high.txt")), frequency)
    spice_low = interpolate(*fit.read_response(os.path.join(runs, "ac_low.txt")), frequency)
    fit_high = fit.two_pole(frequency, parameters["zt_high_ohm"], parameters["f0_high_hz"],
                            parameters["zeta_high"])
    fit_low = fit.two_pole(frequency, parameters["zt_low_ohm"], parameters["f0_low_hz"],
                           parameters["zeta_low"])
    write_csv(os.path.join(folder, f"transimpedance_{corner}.csv"),
              ["frequency_hz", "spice_high_dbohm", "model_high_dbohm", "fit_high_dbohm",
               "spice_low_dbohm", "model_low_dbohm", "fit_low_dbohm"],
              [frequency, db(spice_high), db(sweep[:, 1]), db(fit_high),
               db(spice_low), db(sweep[:, 2]), db(fit_low)])
    spice_step = db(spice_high) - db(spice_low)
    model_step = db(sweep[:, 1]) - db(sweep[:, 2])
    write_csv(os.path.join(folder, f"gain_step_{corner}.csv"),
              ["frequency_hz", "spice_step_db", "model_step_db"],
              [frequency, spice_step, model_step])

    # noise
    noise_frequency, model_density, noise_sigma_pct = noise_record(work, parameters, seed)
    density = fit.read_table(os.path.join(runs, "noise_density.txt"),
                             ["frequency", "inoise_spectrum"], 20)
    spice_frequency, spice_density = fit.sweep(density["frequency"], density["inoise_spectrum"])
    covered = (noise_frequency >= spice_frequency[0]) & (noise_frequency <= spice_frequency[-1])
    noise_frequency, model_density = noise_frequency[covered], model_density[covered]
    spice_at = np.exp(np.interp(np.log(noise_frequency), np.log(spice_frequency),
                                np.log(spice_density)))
    fit_density = fit.noise_density(noise_frequency, parameters["noise_white"],
                                    parameters["noise_corner_hz"])
    write_csv(os.path.join(folder, f"noise_{corner}.csv"),
              ["frequency_hz", "spice_pa_rthz", "model_record_pa_rthz", "fit_pa_rthz"],
              [noise_frequency, spice_at * 1e12, model_density * 1e12, fit_density * 1e12])

    band = (frequency >= fit.BAND_HZ[0]) & (frequency <= fit.BAND_HZ[1])
    tone = np.argmin(np.abs(frequency - fit.TONE_HZ))
    model_rms = band_integral(noise_frequency, model_density) * 1e9
    return {
        "signoff_status":               status,
        "spice_zt_high_dbohm":          db(spice_high[tone]),
        "model_zt_high_dbohm":          db(sweep[tone, 1]),
        "zt_error_db":                  abs(db(sweep[tone, 1]) - db(spice_high[tone])),
        "band_error_high_db":           np.max(np.abs(db(sweep[band, 1]) - db(spice_high[band]))),
        "band_error_low_db":            np.max(np.abs(db(sweep[band, 2]) - db(spice_low[band]))),
        "spice_gain_step_db":           spice_step[tone],
        "model_gain_step_db":           model_step[tone],
        "band_error_step_db":           np.max(np.abs(model_step[band] - spice_step[band])),
        "spice_in_rms_na":              spice["spice_in_rms_na"],
        "fit_in_rms_na":                fit.fitted_figures(parameters)["in_rms_na"],
        "model_record_in_rms_na":       model_rms,
        "model_record_noise_error_pct": 100 * (model_rms / spice["spice_in_rms_na"] - 1),
        "model_record_sigma_pct":       noise_sigma_pct,
        **fit.printed_parameters(parameters),
    }


def main():
    parser = argparse.ArgumentParser(description="Model records against the transistor channel")
    parser.add_argument("folder")
    parser.add_argument("--config", default="signoff/cmut_rx.toml")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)
    failed = []
    lines = [f"Model records, seed {arguments.seed}, configuration {arguments.config}",
             f"Model transimpedance from a Verilator tone sweep of {SWEEP_PERIODS} periods a "
             f"frequency; noise from a record of {NOISE_STEPS} steps of "
             f"{bench.STEP_S:g} s at high gain, NOISE_ON, divided by the model's |Zt|^2.", ""]
    for corner in arguments.corners:
        try:
            figures = corner_records(arguments.config, corner, folder, arguments.seed)
        except (FitError, OSError) as error:
            failed.append(corner)
            lines += [f"[{corner}]", f"failed: {error}", ""]
            print(f"{corner}: failed: {error}", file=sys.stderr)
            continue
        lines.append(f"[{corner}]")
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
        lines.append("")
        print(f"{corner}: " + ", ".join(f"{name}={value:.4g}" for name, value in figures.items()))

    with open(os.path.join(folder, "summary.txt"), "w") as handle:
        handle.write("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
