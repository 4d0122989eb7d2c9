"""Model bench tests"""

import importlib.util
from pathlib import Path

import pytest

from rotac import converter

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

ENVIRONMENT = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125",
               "SIGNOFF_VREF": "0.8", "SIGNOFF_IBIAS": "1e-05", "SIGNOFF_RSRC": "1000", "SIGNOFF_VINLO": "0.1",
               "SIGNOFF_VINHI": "0.9", "SIGNOFF_TRIMTEMP": "27", "SIGNOFF_TRIMVDD": "1.2"}


def test_condition_reads_the_corner():
    condition = bench.condition_from(ENVIRONMENT)
    assert (condition.vdd, condition.temp) == (1.08, 125.0)
    assert condition.params["vinhi"] == 0.9 and condition.params["trimvdd"] == 1.2


def test_condition_without_a_parameter_fails():
    environment = dict(ENVIRONMENT)
    del environment["SIGNOFF_VREF"]
    with pytest.raises(KeyError):
        bench.condition_from(environment)


def test_threshold_deck_runs_the_triangle_on_the_threshold_part(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    condition = converter.Condition(str(header), "cells.spice", 1.08, 125.0, bench.condition_from(ENVIRONMENT).params)
    points, _ = converter.triangle_points(condition)
    deck = bench.threshold_deck(condition, tmp_path / "run", points).read_text()
    assert "threshold.spice" in deck and "rotac.spice" not in deck
    assert ".temp 125" in (tmp_path / "run" / "triangle.header.spice").read_text()
    assert f".tran 0.2n {points[-1][0]:.7g}" in deck
    assert ".save v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)" in deck
