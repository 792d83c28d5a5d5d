#!/usr/bin/env python3
# ------------------------------------------------------------------
# measure.py: figures from the waveforms that the benches write
# ------------------------------------------------------------------

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------

def read_table(path, min_rows=2):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name.

    A complex vector is written as two columns under one name and comes back
    as one complex column.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(lines) < min_rows + 1:
        raise MeasureError(f"{path}: fewer than {min_rows} rows of data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: rows and header differ in length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(columns, name):
    if name not in columns:
        raise MeasureError(f"no column {name}; columns are {', '.join(columns)}")
    return columns[name]


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def harmonics(time, value, frequency, periods, count=9, samples_per_period=256):
    """Amplitudes of harmonics 1 to count over the last whole periods of a record."""
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and period count must be positive")
    span = periods / frequency
    stop = time[-1]
    start = stop - span
    if start < time[0] - 1e-15 or np.any(np.diff(time) <= 0):
        raise MeasureError("record is shorter than the periods asked for, or time is not increasing")
    points = int(periods * samples_per_period)
    grid = start + span * np.arange(points) / points
    wave = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * (grid - start)
    amplitudes = []
    for order in range(1, count + 1):
        basis = np.exp(-1j * order * phase)
        amplitudes.append(2 * abs(np.mean(wave * basis)))
    return np.array(amplitudes)


def thd_db(time, value, frequency, periods):
    amplitude = harmonics(time, value, frequency, periods)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def loop_gain(driver_voltage, load_voltage, driver_current):
    """Loop gain from a voltage run and a current run of one probe.

    The probe is a voltage source from the driver node to the load node and a
    unit current source into the load node. driver_voltage and load_voltage
    are the node voltages of the voltage run, driver_current the current that
    flows from the probe into the driver in the current run.
    """
    voltage_ratio = -driver_voltage / load_voltage
    load_current = 1 - driver_current
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = driver / load current, written so
    # that a gate load (no load current at all) stays finite
    return (voltage_ratio * driver_current - load_current) / (
        voltage_ratio * load_current + driver_current + 2 * load_current)


def unity_crossings(frequency, gain):
    """Every frequency where the loop gain passes one, with the phase margin there.

    A loop that dips below one and rises again, or a band-pass loop that
    starts below one, has several crossings, and each can set the margin.
    Returns a list of (frequency, margin in degrees, falling) in order.
    """
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    level = np.log(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    found = []
    for lower in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        upper = lower + 1
        if level[lower] == 0:
            continue
        share = level[lower] / (level[lower] - level[upper])
        crossing = math.exp(math.log(frequency[lower]) + share * (math.log(frequency[upper]) - math.log(frequency[lower])))
        phase_at = phase[lower] + share * (phase[upper] - phase[lower])
        # angular distance from -180 degrees, so a crossing on either side
        # of the critical point counts, as at the low edge of a band-pass loop
        margin = 180 - abs((phase_at + 180) % 360 - 180)
        found.append((crossing, margin, bool(level[upper] < level[lower])))
    if not found:
        raise MeasureError("loop gain never crosses one")
    # The distance from -180 degrees can't tell a loop that has passed the
    # critical point, so a loop that encircles -1 gets every margin negative.
    if encirclements(frequency, gain) != 0:
        found = [(crossing, -margin, falling) for crossing, margin, falling in found]
    return found


def encirclements(frequency, gain):
    """Net turns of the loop gain around -1 over the sweep, clockwise positive.

    Counts the passes of the phase through an odd multiple of 180 degrees
    while the gain is above one, with the direction of each pass.
    """
    level = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    turns = 0
    for lower in range(len(phase) - 1):
        upper = lower + 1
        first = math.ceil((min(phase[lower], phase[upper]) - 180) / 360)
        last = math.floor((max(phase[lower], phase[upper]) - 180) / 360)
        for turn in range(first, last + 1):
            critical = 180 + 360 * turn
            if phase[upper] == phase[lower] or critical == phase[upper]:
                continue
            share = (critical - phase[lower]) / (phase[upper] - phase[lower])
            if level[lower] + share * (level[upper] - level[lower]) > 0:
                turns += 1 if phase[upper] < phase[lower] else -1
    return turns


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a loop with one crossing."""
    if np.abs(gain[0]) <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    crossings = unity_crossings(frequency, gain)
    if len(crossings) != 1:
        raise MeasureError(f"loop gain crosses one {len(crossings)} times")
    return crossings[0][1], crossings[0][0]


def dip_gain(frequency, gain, crossings):
    """Least loop gain below the highest crossing, where a dip would cut the loop."""
    below = frequency < max(crossing for crossing, _, _ in crossings)
    return float(np.min(np.abs(gain[below]))) if np.any(below) else float(np.abs(gain[0]))


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def settle_time(time, value, event, stop, tolerance=0.01, hold_share=0.2):
    """Time from event until value stays within tolerance of its level at stop.

    The level must then hold for at least hold_share of the window, so a
    record that ends while the level still moves is refused.
    """
    # A transient record starts one step after zero, so an event at zero is
    # accepted up to a nanosecond before the first sample.
    if not time[0] - 1e-9 <= event < stop <= time[-1]:
        raise MeasureError("settling window lies outside the record")
    final = float(np.interp(stop, time, value))
    if final == 0:
        raise MeasureError("final level is zero")
    window = (time >= event) & (time <= stop)
    outside = np.nonzero(window & (np.abs(value - final) > tolerance * abs(final)))[0]
    settled = event if len(outside) == 0 else time[outside[-1] + 1]
    if stop - settled < hold_share * (stop - event):
        raise MeasureError("level has not settled well before the end of the window")
    return settled - event


# ------------------------------------------------------------------
# Status word
# ------------------------------------------------------------------

FRAME = (1, 0, 1)
STEPS = 6
WORD_BITS = 1 + STEPS + len(FRAME)


def status_word(time, clock, done, data, threshold):
    """The ten bits on SDO, sampled at each falling clock edge while DONE is high."""
    falling = np.nonzero((clock[:-1] >= threshold) & (clock[1:] < threshold))[0]
    bits = []
    for index in falling:
        instant = time[index] + (time[index + 1] - time[index]) * (clock[index] - threshold) / (clock[index] - clock[index + 1])
        if np.interp(instant, time, done) >= threshold:
            bits.append(int(np.interp(instant, time, data) >= threshold))
    if len(bits) != WORD_BITS:
        raise MeasureError(f"status frame holds {len(bits)} bits, not {WORD_BITS}")
    if tuple(bits[-3:]) != FRAME:
        raise MeasureError(f"status frame ends {bits[-3:]}, not {list(FRAME)}")
    return bits


def word_value(bits):
    return int("".join(map(str, bits)), 2)


# ------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------

def folder_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def report(name, value):
    print(f"{name} = {value:.6g}")


def post_thd(arguments):
    frequency, periods = float(arguments[0]), int(arguments[1])
    columns = read_table(folder_file("thd.txt"))
    report("thd_db", thd_db(column(columns, "time"), column(columns, "v(out)"), frequency, periods))


def post_channel(arguments):
    frequency, periods, current = float(arguments[0]), int(arguments[1]), float(arguments[2])
    columns = read_table(folder_file("channel.txt"))
    time = column(columns, "time")
    amplitude = harmonics(time, column(columns, "v(out)"), frequency, periods, count=1)[0]
    report("zt_dbohm", 20 * math.log10(amplitude / current))


def post_loop(arguments):
    """Margins of each named loop at every unity crossing; the worst is the figure."""
    worst = None
    for name in arguments:
        voltage_run = read_table(folder_file(f"{name}_voltage.txt"))
        current_run = read_table(folder_file(f"{name}_current.txt"))
        frequency = column(voltage_run, "frequency")
        if not np.allclose(frequency, column(current_run, "frequency")):
            raise MeasureError(f"{name}: the two runs have other frequencies")
        frequency = frequency.real
        gain = loop_gain(column(voltage_run, "driver"), column(voltage_run, "load"),
                         column(current_run, "probe_current"))
        crossings = unity_crossings(frequency, gain)
        margin = min(margin for _, margin, _ in crossings)
        falling = [crossing for crossing, _, down in crossings if down]
        report(f"{name}_phase_margin_deg", margin)
        report(f"{name}_crossings", len(crossings))
        report(f"{name}_crossover_khz", (max(falling) if falling else crossings[-1][0]) / 1e3)
        report(f"{name}_dip_gain", dip_gain(frequency, gain, crossings))
        report(f"{name}_dc_gain", abs(gain[0]))
        if "in_core" in voltage_run:
            open_loop = abs(voltage_run["driver"][0] / voltage_run["in_core"][0])
            report(f"{name}_a0", open_loop)
            if name == arguments[0]:
                report("a0", open_loop)
        if worst is None or margin < worst:
            worst = margin
    if worst is None:
        raise MeasureError("no loop named")
    report("phase_margin_deg", worst)


def post_settle(arguments):
    """Each argument is a window START:STOP in seconds; STOP may be 'end'.

    Settling is judged against VREG's own level, so its last value is also
    printed against the replica's.
    """
    columns = read_table(folder_file("startup.txt"))
    time, level = column(columns, "time"), column(columns, "vreg")
    replica = column(columns, "replica")
    if not arguments:
        raise MeasureError("settle needs at least one window")
    longest = 0.0
    for number, window in enumerate(arguments):
        start, stop = window.split(":")
        settle = settle_time(time, level, float(start), time[-1] if stop == "end" else float(stop))
        report(f"settle_{number + 1}_us", settle * 1e6)
        longest = max(longest, settle)
    report("settle_us", longest * 1e6)
    report("vreg_final_v", level[-1])
    report("replica_v", replica[-1])
    report("vreg_error_mv", (level[-1] - replica[-1]) * 1e3)


def post_status(arguments):
    mode, threshold = arguments[0], float(arguments[1])
    columns = read_table(folder_file("selftest.txt"))
    bits = status_word(column(columns, "time"), column(columns, "v(steer)"),
                       column(columns, "v(done)"), column(columns, "v(sdo)"), threshold)
    report("status_word", word_value(bits))
    for number in range(STEPS):
        report(f"step{number + 1}_pass", bits[1 + number])
    if mode == "pass":
        report("pass", bits[0])
    elif mode == "fail":
        report("fail_reported", 1 - bits[0])
    elif mode == "upper":
        report("upper_step_failed", 1 - bits[2])
        report("fail_reported", 1 - bits[0])
    elif mode == "ratio":
        report("ratio_failed", 1 - (bits[5] & bits[6]))
        report("fail_reported", 1 - bits[0])
    else:
        raise MeasureError(f"unknown status mode {mode}")


def post_injector(arguments):
    unit = float(arguments[0])
    columns = read_table(folder_file("injector.txt"))
    codes = np.rint(column(columns, "codes")).astype(int)
    currents, levels = column(columns, "currents"), column(columns, "levels")
    if codes[0] != 0 or len(codes) < 2:
        raise MeasureError("the code sweep must start at code 0 and hold more codes")
    worst, worst_code = 0.0, None
    for code, current in zip(codes[1:], currents[1:]):
        error = abs(current - code * unit) / (code * unit) * 100
        if worst_code is None or error > worst:
            worst, worst_code = error, code
    report("error_pct", worst)
    report("worst_code", worst_code)
    report("in_excursion_mv", np.max(np.abs(levels - levels[0])) * 1e3)


POSTS = {"thd": post_thd, "channel": post_channel, "loop": post_loop,
         "settle": post_settle, "status": post_status, "injector": post_injector}


def main(arguments):
    if not arguments or arguments[0] not in POSTS:
        print(f"usage: measure.py {{{'|'.join(POSTS)}}} ARGUMENTS", file=sys.stderr)
        return 2
    try:
        POSTS[arguments[0]](arguments[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
