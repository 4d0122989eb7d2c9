"""Model sweep script tests"""

import json

import numpy as np
import pytest

from model import rotac_model
from rotac.linearity import Linearity
from rotac.waves import MeasureError
from scripts import model_sweeps
from tests.test_model import ideal


def test_yield_table_counts_parts_and_first_codes():
    result = rotac_model.Yield([7, 8, 7, None], [8, 9, 8, None], [True, True, False, False], [0.1, 0.2, 0.7, float("inf")], (7, 8))
    table = model_sweeps.summarise_yield([("tt", result)], 4)
    assert "| tt | 7, 8 | 4 | 50.0 % | 50.0 % | 1 | 7: 2, 8: 1 |" in table


def test_ramp_table_takes_the_worst_part():
    def item(dnl, inl, missing):
        return Linearity(np.ones(62), dnl, inl, missing, np.zeros(63))

    table = model_sweeps.summarise_ramp([("ss_hot", [item(0.2, 1.4, []), item(0.6, 0.3, [5])])], 2e-6)
    assert "| ss_hot | 2 | 2.0 us a code | 0.60 | 1.40 | 1 | 1 | 1 |" in table
    table = model_sweeps.summarise_ramp([("ss_hot", [item(0.6, 0.3, [5]), item(0.2, 1.4, [])])], 2e-6)
    assert "| 0.60 | 1.40 |" in table


def test_missing_fit_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_sweeps.corner_parameters(tmp_path, "tt")


def test_fitted_parameters_are_read_back(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(rotac_model.to_record(ideal())))
    parameters = model_sweeps.corner_parameters(tmp_path, "tt")
    assert parameters.network.gain[0] == pytest.approx(0.35)


def test_ramp_without_trim_codes_fails(tmp_path):
    (tmp_path / "runs" / "tt").mkdir(parents=True)
    (tmp_path / "runs" / "tt" / "parameters.json").write_text(json.dumps(rotac_model.to_record(ideal())))
    with pytest.raises(MeasureError):
        model_sweeps.ramp_at(tmp_path / "runs", "tt", 2, 1e-6, 0.5e-9, tmp_path / "out")


def test_yield_plot_is_written(tmp_path):
    result = rotac_model.Yield([7, 8, 7, None], [8, 9, 8, None], [True, True, False, False], [0.1, 0.2, 0.7, float("inf")], (7, 8))
    model_sweeps.plot_yield([("tt", result), ("ss_hot", result)], 4, tmp_path / "yield.png")
    assert (tmp_path / "yield.png").stat().st_size > 1000


def test_offset_sigma_is_replaced_only_where_given():
    parameters = ideal()
    assert model_sweeps.with_offset_sigma(parameters, None) is parameters
    assert model_sweeps.with_offset_sigma(parameters, 0.5e-3).mismatch.offset_sigma == 0.5e-3
    assert parameters.mismatch.offset_sigma == 1e-3
