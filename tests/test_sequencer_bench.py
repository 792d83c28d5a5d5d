# ------------------------------------------------------------------
# test_sequencer_bench.py: runs of the sequencer bench script
# ------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def run_bench(root, work, **tools):
    environment = dict(os.environ, **tools)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run(["sh", os.path.join(root, "tb", "run.sh"), str(work)],
                          cwd=root, env=environment, capture_output=True, text=True)


def copy_project(destination):
    for folder in ("rtl", "tb", "model"):
        shutil.copytree(os.path.join(ROOT, folder), destination / folder)
    return destination


# ------------------------------------------------------------------
# Product
# ------------------------------------------------------------------

def test_product_passes(tmp_path):
    result = run_bench(ROOT, tmp_path / "work")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines


# ------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    os.remove(project / "model" / "cmut_rx_model.sv")
    result = run_bench(str(project), tmp_path / "work")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "missing source" in result.stderr


@pytest.mark.parametrize("tool", ["VERILATOR", "IVERILOG", "VVP"])
def test_missing_tool_fails(tmp_path, tool):
    result = run_bench(ROOT, tmp_path / "work", **{tool: str(tmp_path / "no_such_tool")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "missing tool" in result.stderr
