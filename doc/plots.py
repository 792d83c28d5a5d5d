#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py: datasheet figures from the datasheet runs
# ------------------------------------------------------------------

"""Draw the datasheet's figures from the runs of `make datasheet`.

Usage: plots.py RUNS FIGURES

RUNS is the folder that `make datasheet` fills, FIGURES the folder for the
PNG files. Every input must be there. A missing or unreadable run stops the
script with an error and leaves no figure half made.
"""

import csv
import os
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LAYOUT_WIDTH = 640


class PlotError(Exception):
    pass


# ------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------

def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise PlotError(f"missing run file: {path}")
    return path


def read_csv(path):
    with open(need(path)) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def amplitude_ua(where):
    match = re.search(r"amplitude=([0-9.]+)u", where)
    if not match:
        raise PlotError(f"no amplitude in '{where}'")
    return float(match.group(1))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def sweep_columns(runs, name, corner):
    rows = read_csv(os.path.join(runs, "sweeps", f"{name}_{corner}.csv"))
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
    except (TypeError, ValueError) as error:
        raise PlotError(f"{name}_{corner}.csv: {error}") from error


def transimpedance_figure(runs, folder):
    figure, (magnitude, step) = plt.subplots(2, 1, figsize=(6.4, 6), sharex=True,
                                             gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        columns = sweep_columns(runs, "transimpedance", corner)
        frequency = columns["frequency_hz"] / 1e6
        for setting, style in (("high", "-"), ("low", "-")):
            magnitude.semilogx(frequency, columns[f"spice_{setting}_dbohm"], style,
                               color=COLOURS[corner],
                               label=f"{corner}, extracted" if setting == "high" else None)
            magnitude.semilogx(frequency, columns[f"model_{setting}_dbohm"], "--",
                               color="black", linewidth=0.8,
                               label="model" if corner == "tt" and setting == "high" else None)
        steps = sweep_columns(runs, "gain_step", corner)
        step.semilogx(steps["frequency_hz"] / 1e6, steps["spice_step_db"], color=COLOURS[corner])
        step.semilogx(steps["frequency_hz"] / 1e6, steps["model_step_db"], "--", color="black",
                      linewidth=0.8)
    for axis in (magnitude, step):
        axis.axvspan(1.3, 3.9, color="grey", alpha=0.12)
        axis.grid(True, which="both", alpha=0.3)
    magnitude.axhline(100, color="black", linestyle=":", linewidth=1)
    magnitude.set_ylabel("Zt (dBOhm)")
    magnitude.set_title("Transimpedance, high and low gain")
    magnitude.legend(fontsize=8)
    step.axhline(19, color="black", linestyle=":", linewidth=1)
    step.axhline(21, color="black", linestyle=":", linewidth=1)
    step.set_ylabel("Gain step (dB)")
    step.set_xlabel("Frequency (MHz)")
    save(figure, folder, "transimpedance.png")


def noise_figure(runs, folder):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        columns = sweep_columns(runs, "noise", corner)
        frequency = columns["frequency_hz"] / 1e6
        axis.loglog(frequency, columns["spice_pa_rthz"], color=COLOURS[corner],
                    label=f"{corner}, .noise extracted")
        axis.loglog(frequency, columns["fit_pa_rthz"], "--", color="black", linewidth=0.8,
                    label="model density" if corner == "tt" else None)
    axis.axvspan(1.3, 3.9, color="grey", alpha=0.12)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input noise (pA/rtHz)")
    axis.set_title("Input-referred noise density, high gain")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, folder, "noise.png")


def thd_figure(runs, folder):
    rows = [row for row in read_csv(os.path.join(runs, "thd", "spec", "values.csv"))
            if row["row"] == "thd_low_gain"]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        points = sorted((2 * amplitude_ua(row["where"]), float(row["value"]))
                        for row in rows if row["where"].split()[0] == corner)
        if len(points) < 3:
            raise PlotError(f"THD sweep has {len(points)} points at {corner}")
        axis.plot(*zip(*points), "o-", color=COLOURS[corner], label=corner)
    axis.axhline(-40, color="black", linestyle="--", linewidth=1, label="limit")
    axis.axvline(30, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("Input current (uApp) at 2.6 MHz")
    axis.set_ylabel("THD (dB)")
    axis.set_title("THD at low gain, extracted core and bank")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, folder, "thd.png")


def selftest_figure(runs, folder):
    try:
        columns = measure.read_table(need(os.path.join(runs, "selftest", "spec", "selftest", "tt",
                                                       "selftest.txt")))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    time = columns["time"] * 1e6
    traces = [("v(out)", "OUT (V)"), ("v(decision)", "DECISION"), ("v(gain_hi)", "GAIN_HI"),
              ("v(thsel)", "THSEL"), ("v(ratio)", "RATIO"), ("v(capture)", "CAPTURE"),
              ("v(done)", "DONE"), ("v(sdo)", "SDO")]
    figure, axes = plt.subplots(len(traces), 1, figsize=(7, 8.0), sharex=True)
    for axis, (name, label) in zip(axes, traces):
        if name not in columns:
            raise PlotError(f"selftest.txt has no {name}")
        axis.plot(time, columns[name], linewidth=0.7)
        axis.set_ylabel(label, rotation=0, ha="right", va="center")
        axis.grid(True, alpha=0.3)
    axes[0].set_title("Self-test at tt, extracted core and bank")
    axes[-1].set_xlabel("Time (us)")
    save(figure, folder, "selftest.png")


def layout_figure(gds, folder, name, title):
    import klayout.db as db
    import klayout.lay as lay

    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                    os.environ.get("PDK", "sky130A"),
                                    "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(need(gds), True)
    view.load_layer_props(need(layer_properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(200, int(LAYOUT_WIDTH * box.height() / max(box.width(), 1e-9)))
    path = os.path.join(folder, name)
    view.save_image(path, LAYOUT_WIDTH, min(height, 1200))
    print(f"wrote {path} ({title}, {box.width():.1f} x {box.height():.1f} um)")
    del db


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        raise PlotError("usage: plots.py RUNS FIGURES")
    runs, folder = arguments
    os.makedirs(folder, exist_ok=True)
    transimpedance_figure(runs, folder)
    noise_figure(runs, folder)
    thd_figure(runs, folder)
    selftest_figure(runs, folder)
    layout_figure(os.path.join(runs, "layout", "tia_core.gds"), folder, "layout_tia_core.png", "tia_core")
    layout_figure(os.path.join(runs, "layout", "feedback_bank.gds"), folder,
                  "layout_feedback_bank.png", "feedback_bank")
    layout_figure(os.path.join(runs, "layout", "sequencer.gds"), folder,
                  "layout_sequencer.png", "sequencer")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plots.py: {error}")
