# ------------------------------------------------------------------
# results.py: judge the coverage run from signoff's reports
# ------------------------------------------------------------------

import glob
import json
import os
import re
import sys
import tomllib

DEFECTS = "tests/defects"
CORNERS = ["tt", "ss_cold", "ff_hot"]


class RunError(Exception):
    pass


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise RunError(f"no report in {folder}")
    with open(path) as handle:
        report = json.load(handle)
    return report["checks"]


def check_items(checks, name):
    if name not in checks:
        raise RunError(f"the report has no {name} check")
    return checks[name]["items"]


# Each corner's run of the self-test leaves its printed figures in the
# logs of its own folder.
def status_words(folder):
    words = []
    for corner in CORNERS:
        found = []
        for log in sorted(glob.glob(os.path.join(folder, "spec", "selftest", corner, "*.log"))):
            with open(log, errors="replace") as handle:
                found += re.findall(r"^status_word = (\d+)", handle.read(), re.MULTILINE)
        if found:
            words.append(f"{corner} {found[-1]}")
    return ", ".join(words) or "not found"


def selftest_item(checks):
    items = [item for item in check_items(checks, "spec") if item["name"] == "selftest_pass"]
    if len(items) != 1:
        raise RunError("the report has no selftest_pass row")
    item = items[0]
    if item["status"] not in ("pass", "fail"):
        raise RunError(f"selftest_pass did not run: {item['text']}")
    return item


# ------------------------------------------------------------------
# Defect lists
# ------------------------------------------------------------------

# Every defect is either a fault of the coverage configuration or listed
# as expected to pass, never both and never neither.
def check_lists(config, passing):
    with open(config, "rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    failing = [os.path.basename(fault["patch"])[:-len(".patch")] for fault in faults]
    present = [os.path.basename(path)[:-len(".patch")]
               for path in glob.glob(os.path.join(DEFECTS, "*.patch"))]
    problems = []
    for name in sorted(set(present) | set(failing) | set(passing)):
        count = failing.count(name) + passing.count(name)
        if name not in present:
            problems.append(f"{name}: listed, but there is no {DEFECTS}/{name}.patch")
        elif count != 1:
            problems.append(f"{name}: listed {count} times")
    if problems:
        raise RunError("; ".join(problems))
    print(f"coverage: {len(failing)} defects must fail the self-test, "
          f"{len(passing)} must pass it")


# ------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------

def judge_failing(folder):
    checks = read_report(folder)
    clean = selftest_item(checks)
    if clean["status"] == "pass":
        print(f"clean copy: passes as expected, status words {status_words(folder)}")
    else:
        print(f"clean copy: unexpected, the self-test fails it ({clean['text']}), "
              f"status words {status_words(folder)}")
    broken = []
    for item in check_items(checks, "faults"):
        words = status_words(os.path.join(folder, "faults", item["name"], "run"))
        if item["status"] == "pass":
            print(f"{item['name']}: caught as expected, status words {words}")
        elif item["status"] == "fail":
            print(f"{item['name']}: escape, the self-test passes it, status words {words}")
        else:
            broken.append(f"{item['name']} did not run: {item['text']}")
    if broken:
        raise RunError("; ".join(broken))


def judge_passing(folder, name):
    item = selftest_item(read_report(folder))
    words = status_words(folder)
    if item["status"] == "pass":
        print(f"{name}: passes as expected, status words {words}")
    else:
        print(f"{name}: unexpected, the self-test fails it ({item['text']}), status words {words}")


def main(arguments):
    try:
        if arguments[:1] == ["lists"]:
            check_lists(arguments[1], arguments[2:])
        elif arguments[:1] == ["failing"]:
            judge_failing(arguments[1])
        elif arguments[:1] == ["passing"]:
            judge_passing(arguments[1], arguments[2])
        else:
            print("usage: results.py lists CONFIG NAME... | failing FOLDER | passing FOLDER NAME",
                  file=sys.stderr)
            return 2
    except (RunError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
