"""Result parsing, failure paths and planted faults of the controller benches"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import logic_bench

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

LOG = """wake-up at 25 C with periods = 8
FAIL ph_slot at 1000.0 ns: ph 1 in slot 12
FAIL int_chop_start at 2000.0 ns: int_chop high in the first period of a conversion (slot 6)
FAIL ph_slot at 3000.0 ns: ph 0 in slot 13
check ph_slot failed 2 times
check int_chop_start failed 1 times
checks = 59810
failures = 3
"""


def test_figures_known_answer():
    assert logic_bench.figure(LOG, "failures") == 3
    assert logic_bench.figure(LOG, "checks") == 59810
    assert logic_bench.failed_checks(LOG) == {"ph_slot": 2, "int_chop_start": 1}


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("failures = 3\n", ""),
    LOG + "failures = 0\n",
    LOG.replace("failures = 3", "failures = three"),
    LOG.replace("failures = 3", "failures = -3"),
    LOG.replace("failures = 3", "failures = 3.5"),
])
def test_figure_rejects_missing_or_garbled_line(log):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(log, "failures")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a\nendmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.compile_bench(tmp_path / "broken.vvp", [broken])


def test_bench_without_result_fails(tmp_path, monkeypatch):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb;\n  initial begin\n    $display(\"checks = 5\");\n    $finish;\n  end\nendmodule\n")
    empty = tmp_path / "empty.sv"
    empty.write_text("")
    monkeypatch.setattr(logic_bench, "LOGIC_BENCH", silent)
    monkeypatch.setattr(logic_bench, "MODEL", empty)
    monkeypatch.setattr(logic_bench, "CONTROLLER", empty)
    with pytest.raises(logic_bench.BenchError, match="failures"):
        logic_bench.run(tmp_path / "work")


def test_reported_error_fails(tmp_path):
    bench = tmp_path / "error_tb.sv"
    bench.write_text("module error_tb;\n  initial begin\n    $display(\"ERROR: no result\");\n    $finish;\n  end\nendmodule\n")
    image = tmp_path / "error_tb.vvp"
    logic_bench.compile_bench(image, [bench])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(image)


def copy_project(destination):
    for folder in ("logic", "model", "scripts"):
        shutil.copytree(ROOT / folder, destination / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    (destination / "benches").mkdir()
    for bench in ("logic_tb.sv", "logic_reset_tb.sv"):
        shutil.copy(ROOT / "benches" / bench, destination / "benches" / bench)


def run_copy(copy, work):
    print(f"running the logic bench in {copy}")
    done = subprocess.run([sys.executable, str(copy / "scripts" / "logic_bench.py")],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, "SIGNOFF_DIR": str(work)})
    assert done.returncode == 0, done.stdout + done.stderr
    figures = done.stdout.splitlines()[-2:]
    assert figures[0].startswith("failures = ") and figures[1].startswith("unknown_outputs = ")
    return "\n".join(figures), (work / "logic_tb.log").read_text()


def test_unpatched_copy_passes(tmp_path):
    copy_project(tmp_path / "project")
    figures, log = run_copy(tmp_path / "project", tmp_path / "work")
    assert logic_bench.figure(figures, "failures") == 0
    assert logic_bench.figure(figures, "unknown_outputs") == 0
    assert logic_bench.failed_checks(log) == {}


@pytest.mark.parametrize("patch, caught_by", [
    ("reset_pd_low.patch", "reset_drives"),
    ("reset_heat_high.patch", "reset_drives"),
    ("single_flop_enable.patch", "wake_pd_delay"),
    ("wide_overrange.patch", "overrange_flag"),
    ("int_chop_restart.patch", "int_chop_start"),
])
def test_planted_controller_fault_fails(tmp_path, patch, caught_by):
    copy = tmp_path / "project"
    copy_project(copy)
    print(f"applying {patch}")
    applied = subprocess.run(["git", "apply", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    figures, log = run_copy(copy, tmp_path / "work")
    assert logic_bench.figure(figures, "failures") > 0
    assert logic_bench.failed_checks(log).get(caught_by, 0) > 0
