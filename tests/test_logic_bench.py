"""Result parsing and failure paths of the controller benches"""

import pytest

import logic_bench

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
