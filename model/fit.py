#!/usr/bin/env python3
# ------------------------------------------------------------------
# fit.py: channel model parameters from the transistor runs
# ------------------------------------------------------------------

import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

BAND_HZ        = (1.3e6, 3.9e6)
TONE_HZ        = 2.6e6

# Points outside the band weigh a fiftieth, enough to hold the poles near
# where the whole sweep puts them without pulling the band. A fit that
# misses any point in the band by more than BAND_ERROR_DB is refused.
OUTSIDE_WEIGHT = 0.02
BAND_ERROR_DB  = 1.0

RUN_FILES = ["ac_high.txt", "ac_low.txt", "point_high.txt", "point_low.txt", "rest_high.txt",
             "noise_density.txt", "noise_total.txt"]

PARAMETER_NAMES = {
    "zt_high_ohm":     "ZT_HIGH_OHM",
    "f0_high_hz":      "F0_HIGH_HZ",
    "zeta_high":       "ZETA_HIGH",
    "zt_low_ohm":      "ZT_LOW_OHM",
    "f0_low_hz":       "F0_LOW_HZ",
    "zeta_low":        "ZETA_LOW",
    "noise_white":     "NOISE_WHITE",
    "noise_corner_hz": "NOISE_CORNER_HZ",
    "out_rest_v":      "OUT_REST_V",
}


class FitError(Exception):
    pass


# ------------------------------------------------------------------
# Run files
# ------------------------------------------------------------------

def read_table(path, names, min_rows=1):
    """Columns of an ngspice wrdata file, read by the benches' own reader.
    Every one of `names` must be in the header."""
    try:
        columns = measure.read_table(path, max(min_rows, 1))
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    missing = [name for name in names if name not in columns]
    if missing:
        raise FitError(f"{path}: no column {', '.join(missing)} in {' '.join(columns)}")
    return columns


def sweep(frequency, *values):
    """Frequency in rising order, with the values in the same order."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise FitError("a frequency is not positive")
    order = np.argsort(frequency)
    frequency = frequency[order]
    if np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies repeat")
    return (frequency,) + tuple(np.asarray(value)[order] for value in values)


def read_response(path, min_rows=20):
    """Transimpedance against frequency, positive where OUT falls for
    current into IN."""
    columns = read_table(path, ["frequency", "v(out)"], min_rows)
    response = columns["v(out)"]
    if not np.iscomplexobj(response):
        raise FitError(f"{path}: v(out) is not complex")
    return sweep(columns["frequency"], -response)


def read_value(path, name):
    values = read_table(path, [name])[name]
    if len(values) != 1:
        raise FitError(f"{path}: {len(values)} rows, one expected")
    if np.iscomplexobj(values):
        raise FitError(f"{path}: {name} is complex")
    return float(values[0])


# ------------------------------------------------------------------
# Two-pole response
# ------------------------------------------------------------------

def two_pole(frequency, zt, f0, zeta):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    w0 = 2 * math.pi * f0
    return zt * w0 * w0 / (s * s + 2 * zeta * w0 * s + w0 * w0)


def band_weight(frequency, band=BAND_HZ, outside=OUTSIDE_WEIGHT):
    frequency = np.asarray(frequency)
    return np.where((frequency >= band[0]) & (frequency <= band[1]), 1.0, outside)


def _initial_two_pole(frequency, response, weight):
    """1/Zt = c0 + c1 s + c2 s^2 is linear in c, fitted relative to Zt."""
    omega = 2 * math.pi * frequency
    inverse = 1 / response
    root = np.sqrt(weight) * np.abs(response)
    rows = np.concatenate([
        np.column_stack([root, 0 * omega, -root * omega ** 2]),
        np.column_stack([0 * omega, root * omega, 0 * omega]),
    ])
    target = np.concatenate([root * inverse.real, root * inverse.imag])
    scale = np.linalg.norm(rows, axis=0)
    c0, c1, c2 = np.linalg.lstsq(rows / scale, target, rcond=None)[0] / scale
    if c0 <= 0 or c1 <= 0 or c2 <= 0:
        raise FitError("response is not a low-pass two-pole shape")
    return 1 / c0, math.sqrt(c0 / c2) / (2 * math.pi), c1 / (2 * math.sqrt(c0 * c2))


def fit_two_pole(frequency, response, band=BAND_HZ, outside=OUTSIDE_WEIGHT,
                 max_iterations=200):
    """Zt, f0 and zeta of Zt w0^2 / (s^2 + 2 zeta w0 s + w0^2).

    Least squares on log(model / run), whose real part is the error in
    nepers and whose imaginary part is the phase error, weighted to the band.
    """
    frequency, response = sweep(frequency, response)
    if np.count_nonzero((frequency >= band[0]) & (frequency <= band[1])) < 5:
        raise FitError("fewer than five points in the band")
    if response[0].real <= 0:
        raise FitError("OUT does not fall for current into IN at the lowest frequency")

    weight = band_weight(frequency, band, outside)
    root = np.sqrt(weight)
    s = 2j * math.pi * frequency

    def residual(log_parameters):
        zt, w0, zeta = np.exp(log_parameters)
        denominator = s * s + 2 * zeta * w0 * s + w0 * w0
        error = np.log(zt * w0 * w0 / denominator / response)
        columns = [np.ones_like(s),
                   2 - (2 * zeta * w0 * s + 2 * w0 * w0) / denominator,
                   -(2 * zeta * w0 * s) / denominator]
        jacobian = np.column_stack([np.concatenate([root * c.real, root * c.imag]) for c in columns])
        return np.concatenate([root * error.real, root * error.imag]), jacobian

    zt, f0, zeta = _initial_two_pole(frequency, response, weight)
    point = np.log([zt, 2 * math.pi * f0, zeta])
    error, jacobian = residual(point)
    cost = error @ error
    damping = 1e-3
    converged = False
    for _ in range(max_iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        trial_error, trial_jacobian = residual(point + step)
        trial_cost = trial_error @ trial_error
        if np.isfinite(trial_cost) and trial_cost <= cost:
            point, error, jacobian = point + step, trial_error, trial_jacobian
            relative = (cost - trial_cost) / max(cost, 1e-300)
            cost = trial_cost
            damping = max(damping / 10, 1e-12)
            if np.max(np.abs(step)) < 1e-10 or relative < 1e-14:
                converged = True
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    if not converged:
        raise FitError("two-pole fit did not converge")

    zt, w0, zeta = np.exp(point)
    fitted = two_pole(frequency, zt, w0 / (2 * math.pi), zeta)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    band_error = np.max(np.abs(20 * np.log10(np.abs(fitted[inside] / response[inside]))))
    if not np.isfinite(band_error) or band_error > BAND_ERROR_DB:
        raise FitError(f"two-pole fit misses the band by {band_error:.3g} dB")
    return {"zt": float(zt), "f0": float(w0 / (2 * math.pi)), "zeta": float(zeta),
            "band_error_db": float(band_error)}


# ------------------------------------------------------------------
# Noise density
# ------------------------------------------------------------------

def fit_noise(frequency, density, band=BAND_HZ):
    """White level and corner of S(f) = W^2 (1 + (f/f_c)^2) over the band.

    S is linear in W^2 and W^2/f_c^2, fitted with relative weights.
    """
    frequency, density = sweep(frequency, density)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise FitError("fewer than five noise points in the band")
    if np.any(density[inside] <= 0):
        raise FitError("noise density is not positive in the band")
    power = density[inside] ** 2
    f = frequency[inside]
    rows = np.column_stack([1 / power, f ** 2 / power])
    scale = np.linalg.norm(rows, axis=0)
    white_power, rising = np.linalg.lstsq(rows / scale, np.ones_like(f), rcond=None)[0] / scale
    if white_power <= 0 or rising <= 0:
        raise FitError("noise density does not rise over the band")
    return math.sqrt(white_power), math.sqrt(white_power / rising)


def noise_density(frequency, white, corner):
    return white * np.sqrt(1 + (np.asarray(frequency) / corner) ** 2)


def band_noise(white, corner, band=BAND_HZ):
    """Integral of the density over the band, A rms."""
    low, high = band
    return math.sqrt(white ** 2 * ((high - low) + (high ** 3 - low ** 3) / (3 * corner ** 2)))


# ------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------

def tone_amplitude(samples, step, frequency):
    """Peak amplitude and phase at one frequency, by a single-bin DFT.

    The record must hold whole periods, so the mean and the other harmonics
    of the tone fall outside the bin.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 or not np.all(np.isfinite(samples)):
        raise FitError("tone record is empty or not finite")
    periods = len(samples) * step * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise FitError(f"tone record holds {periods:.6f} periods, not a whole number")
    phase = 2 * math.pi * frequency * step * np.arange(len(samples))
    value = 2 * np.mean(samples * np.exp(-1j * phase))
    return float(abs(value)), float(np.angle(value))


# ------------------------------------------------------------------
# Runs to parameters
# ------------------------------------------------------------------

def point_at(path, frequency=TONE_HZ):
    run_frequency, response = read_response(path, min_rows=1)
    match = np.flatnonzero(np.isclose(run_frequency, frequency, rtol=1e-9))
    if len(match) != 1:
        raise FitError(f"{path}: no point at {frequency:g} Hz")
    return response[match[0]]


def fit_runs(folder):
    """Parameters and the transistor figures from one run folder."""
    path = lambda name: os.path.join(folder, name)

    high = fit_two_pole(*read_response(path("ac_high.txt")))
    low = fit_two_pole(*read_response(path("ac_low.txt")))
    if high["zt"] <= low["zt"]:
        raise FitError(f"high-gain Zt {high['zt']:.4g} is not above low-gain Zt {low['zt']:.4g}")

    noise = read_table(path("noise_density.txt"), ["frequency", "inoise_spectrum"], 20)
    white, corner = fit_noise(noise["frequency"], noise["inoise_spectrum"])
    total = read_value(path("noise_total.txt"), "inoise_total")
    if total <= 0:
        raise FitError("integrated noise is not positive")

    spice_high = point_at(path("point_high.txt"))
    spice_low = point_at(path("point_low.txt"))
    if abs(spice_high) <= abs(spice_low):
        raise FitError("high-gain point is not above the low-gain point")

    parameters = {
        "zt_high_ohm":     high["zt"],
        "f0_high_hz":      high["f0"],
        "zeta_high":       high["zeta"],
        "zt_low_ohm":      low["zt"],
        "f0_low_hz":       low["f0"],
        "zeta_low":        low["zeta"],
        "noise_white":     white,
        "noise_corner_hz": corner,
        "out_rest_v":      read_value(path("rest_high.txt"), "v(out)"),
    }
    spice = {
        "spice_zt_high_dbohm": 20 * math.log10(abs(spice_high)),
        "spice_gain_step_db":  20 * math.log10(abs(spice_high) / abs(spice_low)),
        "spice_in_rms_na":     total * 1e9,
        "fit_band_error_high_db": high["band_error_db"],
        "fit_band_error_low_db":  low["band_error_db"],
    }
    return parameters, spice


def fitted_figures(parameters):
    high = two_pole(TONE_HZ, parameters["zt_high_ohm"], parameters["f0_high_hz"],
                    parameters["zeta_high"])
    low = two_pole(TONE_HZ, parameters["zt_low_ohm"], parameters["f0_low_hz"],
                   parameters["zeta_low"])
    return {
        "fit_zt_high_dbohm": 20 * math.log10(abs(high)),
        "fit_gain_step_db":  20 * math.log10(abs(high) / abs(low)),
        "in_rms_na":         band_noise(parameters["noise_white"],
                                        parameters["noise_corner_hz"]) * 1e9,
    }


def write_parameters(parameters, folder, seed=1, noise_on=False):
    """fit.json and a Verilator argument file of -G overrides."""
    with open(os.path.join(folder, "fit.json"), "w") as handle:
        json.dump(parameters, handle, indent=2)
    path = os.path.join(folder, "model.vc")
    with open(path, "w") as handle:
        for key, name in PARAMETER_NAMES.items():
            handle.write(f"-G{name}={parameters[key]:.9e}\n")
        handle.write(f"-GNOISE_ON={int(bool(noise_on))}\n")
        handle.write(f"-GSEED={int(seed)}\n")
    return path


def printed_parameters(parameters):
    return {
        "zt_high_ohm":      parameters["zt_high_ohm"],
        "f0_high_mhz":      parameters["f0_high_hz"] / 1e6,
        "zeta_high":        parameters["zeta_high"],
        "zt_low_ohm":       parameters["zt_low_ohm"],
        "f0_low_mhz":       parameters["f0_low_hz"] / 1e6,
        "zeta_low":         parameters["zeta_low"],
        "noise_white_pa":   parameters["noise_white"] * 1e12,
        "noise_corner_mhz": parameters["noise_corner_hz"] / 1e6,
        "out_rest_v":       parameters["out_rest_v"],
    }


def main(argv):
    if len(argv) != 2:
        print("usage: fit.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        parameters, spice = fit_runs(argv[1])
        write_parameters(parameters, argv[1])
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    figures = {**printed_parameters(parameters), **fitted_figures(parameters), **spice}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
