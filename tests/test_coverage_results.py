# ------------------------------------------------------------------
# test_coverage_results.py: coverage verdicts on made-up reports
# ------------------------------------------------------------------

import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "coverage", "results.py")


def write_report(folder, selftest, faults=()):
    os.makedirs(folder, exist_ok=True)
    checks = {"spec": {"items": [{"name": "selftest_pass", "status": selftest, "text": "row text"}]}}
    if faults is not None:
        checks["faults"] = {"items": [{"name": name, "status": status, "text": "fault text"}
                                      for name, status in faults]}
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump({"verdict": "FAIL", "checks": checks}, handle)


def write_status(folder, corner, word):
    run = os.path.join(folder, "spec", "selftest", corner)
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, "post.log"), "w") as handle:
        handle.write(f"status_word = {word}\nstep1_pass = 1\n")


def results(*arguments, cwd=ROOT):
    done = subprocess.run([sys.executable, SCRIPT, *arguments], cwd=cwd,
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# ------------------------------------------------------------------
# Defects that must fail
# ------------------------------------------------------------------

def test_caught_and_escaped_faults_are_recorded(tmp_path):
    folder = str(tmp_path / "faults")
    write_report(folder, "pass", [("short", "pass"), ("slow", "fail")])
    write_status(folder, "tt", 1021)
    write_status(os.path.join(folder, "faults", "short", "run"), "tt", 237)
    code, out, _ = results("failing", folder)
    assert code == 0
    assert "clean copy: passes as expected, status words tt 1021" in out
    assert "short: caught as expected, status words tt 237" in out
    assert "slow: escape, the self-test passes it" in out


def test_fault_that_did_not_run_fails(tmp_path):
    folder = str(tmp_path / "faults")
    write_report(folder, "pass", [("short", "pass"), ("missing", "error")])
    code, out, err = results("failing", folder)
    assert code == 1
    assert "short: caught as expected" in out
    assert "missing did not run" in err


def test_report_without_faults_fails(tmp_path):
    folder = str(tmp_path / "faults")
    write_report(folder, "pass", faults=None)
    code, _, err = results("failing", folder)
    assert code == 1
    assert "no faults check" in err


# ------------------------------------------------------------------
# Defects that must pass
# ------------------------------------------------------------------

def test_good_part_passing_and_failing(tmp_path):
    folder = str(tmp_path / "good")
    write_report(folder, "pass", faults=None)
    write_status(folder, "ss_cold", 1021)
    code, out, _ = results("passing", folder, "open_unit")
    assert code == 0
    assert out.strip() == "open_unit: passes as expected, status words ss_cold 1021"
    write_report(folder, "fail", faults=None)
    code, out, _ = results("passing", folder, "open_unit")
    assert code == 0
    assert "open_unit: unexpected, the self-test fails it" in out


def test_selftest_that_crashed_fails(tmp_path):
    folder = str(tmp_path / "good")
    write_report(folder, "error", faults=None)
    code, _, err = results("passing", folder, "open_unit")
    assert code == 1
    assert "selftest_pass did not run" in err
    code, _, err = results("passing", str(tmp_path / "absent"), "open_unit")
    assert code == 1
    assert "no report" in err


# ------------------------------------------------------------------
# Defect lists
# ------------------------------------------------------------------

def test_each_defect_in_one_list(tmp_path):
    os.makedirs(tmp_path / "tests" / "defects")
    for name in ("short", "open_unit"):
        (tmp_path / "tests" / "defects" / f"{name}.patch").write_text("Deliberate defect\n")
    config = tmp_path / "coverage.toml"
    config.write_text('[[fault]]\nname = "short"\npatch = "tests/defects/short.patch"\n')
    assert results("lists", str(config), "open_unit", cwd=tmp_path)[0] == 0
    code, _, err = results("lists", str(config), cwd=tmp_path)
    assert code == 1 and "open_unit: listed 0 times" in err
    code, _, err = results("lists", str(config), "open_unit", "short", cwd=tmp_path)
    assert code == 1 and "short: listed 2 times" in err
    code, _, err = results("lists", str(config), "open_unit", "nokit", cwd=tmp_path)
    assert code == 1 and "nokit: listed, but there is no" in err


def test_project_lists_cover_every_defect():
    with open(os.path.join(ROOT, "Makefile")) as handle:
        line = next(line for line in handle if line.startswith("COVERAGE_PASS"))
    passing = line.split(":=")[1].split()
    code, _, err = results("lists", "coverage/cmut_rx_coverage.toml", *passing)
    assert code == 0, err
