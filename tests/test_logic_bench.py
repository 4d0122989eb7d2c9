"""Control logic bench reading"""

from pathlib import Path

import pytest

import benches.logic.run as bench
from benches.logic.run import BenchError, read

CASES = Path(__file__).parent / "cases"


def log(checks=100, failures=0, unknown=0, fail_lines=None, done=True):
    lines = ["wake-up"]
    lines += [f"FAIL at {1000 * k} ps: ready (trim 1000, pd 0, code_q 000000, ready 1)"
              for k in range(failures if fail_lines is None else fail_lines)]
    lines += [f"checks = {checks}", f"failures = {failures}", f"unknown_outputs = {unknown}"]
    if done:
        lines.append("logic bench done")
    return "\n".join(lines) + "\n"


def test_passing_case():
    print("reading the passing bench log")
    assert read((CASES / "logic_bench.log").read_text()) == {"checks": 16222, "failures": 0, "unknown_outputs": 0}


def test_failing_case():
    print("reading the bench log of a wake count one short")
    assert read((CASES / "logic_bench_failing.log").read_text()) == {"checks": 16222, "failures": 8,
                                                                      "unknown_outputs": 0}


def test_figures_keep_their_names():
    assert read(log(failures=3, unknown=5)) == {"checks": 100, "failures": 3, "unknown_outputs": 5}
    assert read(log(failures=5, unknown=3)) == {"checks": 100, "failures": 5, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    log(done=False),
    log().replace("unknown_outputs = 0\n", ""),
    log().replace("failures = 0", "failures = none"),
    log().replace("failures = 0", "failures = -1"),
    log() + "failures = 0\n",
    log(checks=0),
    log(failures=2, fail_lines=1),
    log(failures=0, fail_lines=1),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(BenchError):
        read(text)


def test_bench_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rotac_ctrl (input logic clk;\nendmodule\n")
    monkeypatch.setattr(bench, "SOURCES", [str(broken)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "iverilog exited" in capsys.readouterr().err


def test_bench_that_stops_early_fails(tmp_path, monkeypatch, capsys):
    early = tmp_path / "early.sv"
    early.write_text("module early;\n  initial begin\n    $display(\"checks = 4\");\n"
                     "    $display(\"failures = 0\");\n    $finish;\n  end\nendmodule\n")
    monkeypatch.setattr(bench, "SOURCES", [str(early)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "did not run to its end" in capsys.readouterr().err
