"""Set-up of the main job"""

import pytest

from rotac.waves import MeasureError
from scripts import triangle


def test_a_missing_kit_root_fails_with_its_name(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        triangle.prepare(tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(MeasureError, match="PDK_ROOT is not set"):
        triangle.prepare(tmp_path / "run")


def test_a_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="holds no ihp-sg13g2"):
        triangle.prepare(tmp_path / "run")


def test_a_kit_without_compiled_models_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="no compiled device models"):
        triangle.prepare(tmp_path / "run")
