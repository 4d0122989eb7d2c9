"""Set-up of the main job"""

import pytest

from rotac.waves import MeasureError
from scripts import triangle


def fake_kit(monkeypatch, tmp_path):
    """A kit folder with one compiled model, and an extracted slice netlist; returns the netlist."""
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    extracted = tmp_path / "slice_joined.spice"
    extracted.write_text("* slice\n")
    return extracted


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
    extracted = tmp_path / "slice_joined.spice"
    extracted.write_text("* slice\n")
    with pytest.raises(MeasureError, match="no compiled device models"):
        triangle.prepare(tmp_path / "run", "tt", extracted)


def test_a_corner_header_takes_the_locked_corner(monkeypatch, tmp_path):
    extracted = fake_kit(monkeypatch, tmp_path)
    condition = triangle.prepare(tmp_path / "run", "ss_cold", extracted)
    header = (tmp_path / "run" / "header.spice").read_text()
    assert "mos_ss" in header and "res_wcs" in header and "cap_wcs" in header
    assert ".temp -40" in header and ".param vdd=1.08" in header
    assert (condition.vdd, condition.temp, condition.step) == (1.08, -40.0, "0.1n")
    condition = triangle.prepare(tmp_path / "run", "tt", extracted)
    assert (condition.vdd, condition.temp, condition.step) == (1.2, 27.0, "0.2n")
    assert "res_typ" in (tmp_path / "run" / "header.spice").read_text()


def test_an_unknown_corner_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="no corner warm_nowhere"):
        triangle.prepare(tmp_path / "run", "warm_nowhere")


def test_the_netlist_takes_the_extracted_slice(monkeypatch, tmp_path):
    extracted = fake_kit(monkeypatch, tmp_path)
    triangle.prepare(tmp_path / "run", "tt", extracted)
    netlist = (tmp_path / "run" / "netlist.spice").read_text()
    print(netlist)
    assert str(extracted) in netlist
    assert "slice.spice" not in netlist.replace(str(extracted), "") and "blocks.spice" not in netlist
    assert all(f"analog/{block}.spice" in netlist for block in ("bias", "network", "hold", "decode"))


def test_a_missing_extracted_slice_fails(monkeypatch, tmp_path):
    fake_kit(monkeypatch, tmp_path)
    with pytest.raises(MeasureError, match="no extracted slice"):
        triangle.prepare(tmp_path / "run", "tt", tmp_path / "none.spice")
