#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py: OpenROAD flow of the sequencer and its figures
# ------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
FLOW      = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()

CORNERS     = ("slow", "fast")
TIMING_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns")

# worst_slack returns about 1e39 where nothing is timed.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------

def parse_timing(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FlowError(f"timing report line {number} unreadable: {line!r}")
        key, value = fields
        if key in values:
            raise FlowError(f"timing report repeats {key}")
        values[key] = value

    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")

    result = {"corner": values["corner"]}
    for key in TIMING_KEYS[1:]:
        try:
            slack = float(values[key])
        except ValueError:
            raise FlowError(f"timing report {key} is not a number: {values[key]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise FlowError(f"{key} at {values['corner']} has no timed path ({values[key]})")
        result[key] = slack
    return result


def worst_slacks(reports):
    corners = [report["corner"] for report in reports]
    if sorted(corners) != sorted(CORNERS):
        raise FlowError(f"timing reports cover {corners}, expected {list(CORNERS)}")
    setup = min(report["setup_slack_ns"] for report in reports)
    hold  = min(report["hold_slack_ns"] for report in reports)
    return setup, hold


# The detailed router writes three lines a violation and an empty file
# when the design is clean.
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SRCS = re.compile(r"^\s+srcs:.*$")
DRC_BBOX = re.compile(r"^\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")


def count_drc(text):
    count = 0
    expect = DRC_TYPE
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if expect is DRC_TYPE and DRC_TYPE.match(line):
            count += 1
            expect = DRC_SRCS
        elif expect is DRC_SRCS and DRC_SRCS.match(line):
            expect = DRC_BBOX
        elif expect is DRC_BBOX and DRC_BBOX.match(line):
            expect = DRC_TYPE
        else:
            raise FlowError(f"DRC report line {number} unreadable: {line!r}")
    if expect is not DRC_TYPE:
        raise FlowError("DRC report ends inside a violation")
    return count


ROUTE_DONE       = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def route_violations(text):
    if not ROUTE_DONE.search(text):
        raise FlowError("detailed routing log has no completed run")
    counts = ROUTE_VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("detailed routing log has no violation count")
    return int(counts[-1])


ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def antenna_violations(text):
    nets = ANTENNA_NETS.findall(text)
    pins = ANTENNA_PINS.findall(text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"antenna log has {len(nets)} net and {len(pins)} pin counts, expected one each")
    return int(nets[0])


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing file {path}")
    return path.read_text(errors="replace")


def figures(timing_paths, drc_path, route_log, antenna_log):
    corners = [parse_timing(read_report(path)) for path in timing_paths]
    setup, hold = worst_slacks(corners)

    drc = count_drc(read_report(drc_path))
    routed = route_violations(read_report(route_log))
    if drc != routed:
        raise FlowError(f"DRC report lists {drc} violations, the router's log {routed}")

    antennas = antenna_violations(read_report(antenna_log))
    return {
        "corners":            corners,
        "drc_violations":     drc,
        "antenna_violations": antennas,
        "setup_slack_ns":     setup,
        "hold_slack_ns":      hold,
        "violations":         drc + antennas,
    }


# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

def output_folder(argv):
    if len(argv) > 1:
        raise FlowError("usage: run.py [OUTPUT_FOLDER]  (default $SIGNOFF_DIR)")
    name = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not name:
        raise FlowError("no output folder: give one or set SIGNOFF_DIR")

    out = Path(name).resolve()
    if out.is_relative_to(FLOW_HOME):
        raise FlowError(f"output folder {out} is inside FLOW_HOME")
    if out.is_relative_to(ROOT) and not out.is_relative_to(ROOT / "build"):
        raise FlowError(f"output folder {out} is inside the source tree")
    return out


OWN_FILES = ["flow.log", "antenna.log", "antenna.rpt"] + \
            [f"timing_{corner}.{kind}" for corner in CORNERS for kind in ("log", "rpt")]


def make_command(work):
    return ["make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}"]


def make_variables(work, names):
    result = subprocess.run(make_command(work) + [f"print-{name}" for name in names],
                            cwd=work, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(": ")
        if key in names:
            values[key] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"flow variables {missing} not read:\n{result.stderr}")
    return values


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({status}), see {log}:\n" + "\n".join(tail))


def openroad(script, log, cwd, **variables):
    env = dict(os.environ, **variables)
    run_logged(["openroad", "-no_init", "-exit", str(FLOW / script)], log, cwd, env)


def run_flow(out):
    # Reports of an earlier run in the same folder must never be read.
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    for name in OWN_FILES:
        (out / name).unlink(missing_ok=True)

    keys = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = make_variables(work, keys)
    if sorted(paths["CORNERS"].split()) != sorted(CORNERS):
        raise FlowError(f"the flow's corners are {paths['CORNERS']}, expected {' '.join(CORNERS)}")
    results = Path(paths["RESULTS_DIR"])
    reports = Path(paths["REPORTS_DIR"])
    logs    = Path(paths["LOG_DIR"])

    run_logged(make_command(work), out / "flow.log", work)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    final = {"FLOW_ODB": str(results / "6_final.odb")}
    timing_paths = []
    for corner in CORNERS:
        liberty = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} corner has {len(liberty)} Liberty files, expected one")
        report = out / f"timing_{corner}.rpt"
        timing_paths.append(report)
        openroad("timing.tcl", out / f"timing_{corner}.log", work,
                 FLOW_CORNER=corner, FLOW_LIBERTY=liberty[0], FLOW_SDC=str(FLOW / "constraint.sdc"),
                 FLOW_SPEF=str(results / "6_final.spef"), FLOW_REPORT=str(report), **final)

    openroad("antenna.tcl", out / "antenna.log", work,
             FLOW_REPORT=str(out / "antenna.rpt"), **final)

    values = figures(timing_paths, reports / "5_route_drc.rpt", logs / "5_2_route.log",
                     out / "antenna.log")
    return values, results / "6_final.gds"


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main(argv):
    try:
        out = output_folder(argv)
        out.mkdir(parents=True, exist_ok=True)
        values, gds = run_flow(out)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for report in values["corners"]:
        print(f"setup_slack_{report['corner']}_ns = {report['setup_slack_ns']:.4f}")
        print(f"hold_slack_{report['corner']}_ns = {report['hold_slack_ns']:.4f}")
    print(f"drc_violations = {values['drc_violations']}")
    print(f"antenna_violations = {values['antenna_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    print(f"final layout: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
