#!/usr/bin/env python3
# ------------------------------------------------------------------
# bench.py: model bench, transistor channel against the model
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

import numpy as np

# The bench writes nothing outside its run folder, byte code included.
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
from fit import FitError  # noqa: E402

ROOT        = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK        = os.path.join(ROOT, "model", "decks", "receive.sp")
FIXTURE     = os.path.join(ROOT, "benches", "receive.inc")
MODEL_FILES = [os.path.join(ROOT, "model", "cmut_rx_model.sv"),
               os.path.join(ROOT, "model", "tone_tb.sv")]
KIT_CELLS   = ["sky130_fd_sc_hd__inv_1"]

STEP_S          = 1.0e-9
TONE_A          = 1.0e-6
RECORD_PERIODS  = 52
MIN_SETTLE_S    = 10e-6
SETTLE_TAUS     = 40

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------

def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def kit_cells(names):
    """Subcircuits of the kit's standard cells that the bench drivers use."""
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                           "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {library}: {error.strerror}") from None
    cells = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise FitError(f"{library} has no subcircuit {name}")
        cells.append(match.group(0))
    return "\n".join(cells) + "\n"


def write_deck(folder, header, netlist):
    """Deck from the template. receive.inc is included where it lies, so
    that its own relative includes resolve."""
    kit_path = os.path.join(folder, "kit_cells.spice")
    with open(kit_path, "w") as handle:
        handle.write(kit_cells(KIT_CELLS))
    with open(DECK) as handle:
        deck = handle.read()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist),
                       ("@KIT_CELLS@", kit_path), ("@FIXTURE@", FIXTURE)):
        deck = deck.replace(key, value)
    if "@" in deck:
        raise FitError("deck template has a placeholder left")
    path = os.path.join(folder, os.path.basename(DECK))
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    return path


def run_spice(folder, deck):
    for name in fit.RUN_FILES:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        errors = [line.strip() for line in handle if line.lstrip().lower().startswith("error")]
    if status != 0 or errors:
        raise FitError(f"ngspice failed ({status}) in {log}: {'; '.join(errors[:3])}")


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------

def build_model(folder, arguments, name="tone_tb"):
    """Verilator binary of tone_tb with the fitted parameters."""
    objects = os.path.join(folder, f"{name}_obj")
    command = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "tone_tb",
               "-Mdir", objects, "-o", name, "-f", arguments] + MODEL_FILES
    log = os.path.join(folder, f"{name}_build.log")
    environment_copy = dict(os.environ, OBJCACHE="")
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment_copy).returncode
    binary = os.path.join(objects, name)
    if status != 0 or not os.path.isfile(binary):
        raise FitError(f"verilator failed ({status}), see {log}")
    return binary


def run_tone(binary, record, tone_hz, amplitude, settle_steps, record_steps, gains=2):
    command = [binary, f"+tone_hz={tone_hz:.12e}", f"+amplitude={amplitude:.12e}",
               f"+settle_steps={settle_steps}", f"+record_steps={record_steps}",
               f"+gains={gains}", f"+record={record}"]
    result = subprocess.run(command, cwd=os.path.dirname(record), capture_output=True, text=True)
    if result.returncode != 0:
        raise FitError(f"{os.path.basename(binary)} failed: {result.stdout[-500:]}{result.stderr[-500:]}")


def read_record(path, record_steps, gains=2):
    """Input and OUT of each gain setting, high gain first."""
    columns = fit.read_table(path, ["gain_hi", "i_in", "out"], record_steps * gains)
    if len(columns["out"]) != record_steps * gains:
        raise FitError(f"{path}: {len(columns['out'])} rows, {record_steps * gains} expected")
    records = {}
    for index, setting in enumerate(["high", "low"][:gains]):
        part = slice(index * record_steps, (index + 1) * record_steps)
        expected = 1 if setting == "high" else 0
        if np.any(columns["gain_hi"][part] != expected):
            raise FitError(f"{path}: {setting}-gain rows out of place")
        records[setting] = (columns["i_in"][part], columns["out"][part])
    return records


def record_steps_for(tone_hz, step, periods):
    """Samples in the shortest record of at least `periods` whole periods."""
    for count in range(periods, 100 * periods):
        samples = count / (tone_hz * step)
        if abs(samples - round(samples)) < 1e-6:
            return int(round(samples))
    raise FitError(f"no whole number of {tone_hz:g} Hz periods fits the {step:g} s step")


def settle_steps_for(parameters, step):
    """Long enough for the slowest pole of either gain to die out."""
    slowest = math.inf
    for setting in ("high", "low"):
        w0 = 2 * math.pi * parameters[f"f0_{setting}_hz"]
        zeta = parameters[f"zeta_{setting}"]
        rate = w0 * (zeta - math.sqrt(zeta * zeta - 1)) if zeta >= 1 else w0 * zeta
        slowest = min(slowest, rate)
    return int(math.ceil(max(MIN_SETTLE_S, SETTLE_TAUS / slowest) / step))


def tone_transimpedance(records, step, tone_hz):
    """Zt of each gain at the tone from the model's own waveform, Ohm."""
    result = {}
    for setting, (current, out) in records.items():
        current_amplitude, _ = fit.tone_amplitude(current, step, tone_hz)
        out_amplitude, _ = fit.tone_amplitude(out, step, tone_hz)
        if current_amplitude <= 0:
            raise FitError("tone record has no input")
        result[setting] = out_amplitude / current_amplitude
    return result


def model_tone(folder, parameters, tone_hz=fit.TONE_HZ):
    arguments = fit.write_parameters(parameters, folder)
    binary = build_model(folder, arguments)
    record_steps = record_steps_for(tone_hz, STEP_S, RECORD_PERIODS)
    record = os.path.join(folder, "tone.txt")
    run_tone(binary, record, tone_hz, TONE_A, settle_steps_for(parameters, STEP_S), record_steps)
    return tone_transimpedance(read_record(record, record_steps), STEP_S, tone_hz)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def bench():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    env = environment(names)
    folder = env["SIGNOFF_DIR"]

    run_spice(folder, write_deck(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    parameters, spice = fit.fit_runs(folder)
    zt = model_tone(folder, parameters)

    zt_high_dbohm = 20 * math.log10(zt["high"])
    figures = {
        "zt_error_db":         abs(zt_high_dbohm - spice["spice_zt_high_dbohm"]),
        "zt_high_dbohm":       zt_high_dbohm,
        "gain_step_db":        20 * math.log10(zt["high"] / zt["low"]),
        "in_rms_na":           fit.fitted_figures(parameters)["in_rms_na"],
        "spice_zt_high_dbohm": spice["spice_zt_high_dbohm"],
        "spice_gain_step_db":  spice["spice_gain_step_db"],
        "spice_in_rms_na":     spice["spice_in_rms_na"],
        **fit.printed_parameters(parameters),
        "fit_band_error_high_db": spice["fit_band_error_high_db"],
        "fit_band_error_low_db":  spice["fit_band_error_low_db"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main():
    try:
        bench()
    except FitError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
