"""Comparator noise post-processing and the kit's resistor noise"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import benches.noise_post as post
from model import noise as model
from rotac.converter import Condition
from rotac.waves import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(3, 11, 161)
GAIN = 1.35
POLE = 1e8
DENSITY = 50e-9
NETWORK = ["onoise_n.xnetwork.xrvin0.nr1", "onoise_n.xnetwork.xrpg0.nr1"]


def write_raw(path, columns, points=None, flags="real"):
    names = list(columns)
    points = len(columns[names[0]]) if points is None else points
    header = ["Title: * synthetic", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    data = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def write_gain(path, frequency, gain):
    lines = [" frequency gain"] + [f" {f:.10e} {g:.10e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def single_pole(folder, corner=0.0, network_share=0.25, gain_scale=1.0, pole=POLE, extra=None):
    """Files of a preamplifier with one pole and an input density with a flicker corner.

    The network's two resistors carry network_share of the output power between them.
    """
    magnitude = GAIN / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    referred = DENSITY * np.sqrt(1 + corner / FREQUENCY)
    output = referred * magnitude
    columns = {"frequency": FREQUENCY, "inoise_spectrum": referred}
    columns[NETWORK[0]] = output * np.sqrt(network_share * 0.75)
    columns[NETWORK[1]] = output * np.sqrt(network_share * 0.25)
    columns["onoise_n.xdut.xinp.nsg13_lv_pmos"] = output * np.sqrt(1 - network_share)
    columns["onoise_spectrum"] = output
    columns.update(extra or {})
    write_raw(folder / post.SPECTRA, columns)
    write_gain(folder / post.GAIN, FREQUENCY, magnitude * gain_scale)
    return folder


def test_single_pole_known_answers(tmp_path):
    print("single pole, white input noise: rms, bandwidth, density and share")
    result = post.measure(single_pole(tmp_path))
    bandwidth = math.pi / 2 * POLE
    assert result["bandwidth"] == pytest.approx(bandwidth, rel=2e-3)
    assert result["input_rms"] == pytest.approx(DENSITY * math.sqrt(bandwidth), rel=2e-3)
    assert result["density"] == pytest.approx(DENSITY, rel=1e-6)
    assert result["rppd_share"] == pytest.approx(0.25, rel=1e-6)


def test_flicker_corner(tmp_path):
    print("flicker corner at 1 MHz: density there and the added rms")
    corner = 1e6
    result = post.measure(single_pole(tmp_path, corner=corner, network_share=0.6))
    assert result["density"] == pytest.approx(DENSITY * math.sqrt(1 + corner / post.DENSITY_HZ), rel=1e-4)
    # white part over the pole, flicker part over the band, both through the same gain
    flicker = corner * (math.log(FREQUENCY[-1] / FREQUENCY[0]) - 0.5 * math.log(1 + (FREQUENCY[-1] / POLE) ** 2))
    expected = DENSITY * math.sqrt(math.pi / 2 * POLE + flicker)
    assert result["input_rms"] == pytest.approx(expected, rel=2e-3)
    assert result["rppd_share"] == pytest.approx(0.6, rel=1e-6)


def test_figures_printed(tmp_path, monkeypatch, capsys):
    print("figures in uV, LSB, nV/rtHz, MHz and percent, with the estimate's words")
    single_pole(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VINLO", "0.1")
    monkeypatch.setenv("SIGNOFF_VINHI", "0.9")
    post.main()
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    rms = DENSITY * math.sqrt(math.pi / 2 * POLE)
    assert float(figures["noise_input_uv"]) == pytest.approx(rms * 1e6, rel=2e-3)
    assert float(figures["noise_input_lsb"]) == pytest.approx(rms / 0.0125, rel=2e-3)
    assert float(figures["noise_density_nv"]) == pytest.approx(50, rel=1e-4)
    assert float(figures["noise_bandwidth_mhz"]) == pytest.approx(157.08, rel=2e-3)
    assert float(figures["rppd_share_pct"]) == pytest.approx(25, rel=1e-4)
    words = [line for line in printed.splitlines() if line.startswith("noise: ")]
    assert len(words) == 1 and "estimate from .noise" in words[0] and "no transient noise" in words[0]


def test_missing_files(tmp_path):
    print("missing spectra and missing gain")
    with pytest.raises(MeasureError, match="no such file"):
        post.measure(tmp_path)
    single_pole(tmp_path)
    (tmp_path / post.GAIN).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post.measure(tmp_path)


def test_garbled_files(tmp_path):
    print("garbled raw header and garbled gain file")
    shutil.copy(CASES / "noise_spectra_garbled.raw", tmp_path / post.SPECTRA)
    with pytest.raises(MeasureError, match="unreadable header"):
        post.read_raw(tmp_path / post.SPECTRA)
    single_pole(tmp_path)
    shutil.copy(CASES / "noise_gain_garbled.txt", tmp_path / post.GAIN)
    with pytest.raises(MeasureError):
        post.measure(tmp_path)


def test_truncated_raw(tmp_path):
    print("raw file cut short, and one written as text")
    single_pole(tmp_path)
    path = tmp_path / post.SPECTRA
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of data"):
        post.measure(tmp_path)
    path.write_text(path.read_bytes()[:200].decode(errors="replace").split("Binary:")[0] + "Values:\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        post.measure(tmp_path)


def test_complex_raw(tmp_path):
    print("complex data is refused")
    write_raw(tmp_path / post.SPECTRA, {"frequency": FREQUENCY, "onoise_spectrum": FREQUENCY}, flags="complex")
    with pytest.raises(MeasureError, match="complex"):
        post.read_raw(tmp_path / post.SPECTRA)


def test_missing_vectors(tmp_path):
    print("no output spectrum, no network resistors, a resistor listed twice")
    single_pole(tmp_path)
    entries = post.read_raw(tmp_path / post.SPECTRA)
    columns = {name: values for name, values in entries if name != "onoise_spectrum"}
    write_raw(tmp_path / post.SPECTRA, columns)
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        post.measure(tmp_path)
    columns = {name: values for name, values in entries if name not in NETWORK}
    write_raw(tmp_path / post.SPECTRA, columns)
    with pytest.raises(MeasureError, match="network"):
        post.measure(tmp_path)
    rows = entries + [(NETWORK[0], entries[2][1])]
    header = ["Flags: real", f"No. Variables: {len(rows)}", f"No. Points: {len(FREQUENCY)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, (name, _) in enumerate(rows)]
    data = np.column_stack([values for _, values in rows]).astype("<f8")
    (tmp_path / post.SPECTRA).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())
    with pytest.raises(MeasureError, match="twice"):
        post.measure(tmp_path)


def test_negative_density(tmp_path):
    print("a negative or not-a-number density fails")
    for bad in (-1e-9, float("nan")):
        output = np.full_like(FREQUENCY, 1e-8)
        output[40] = bad
        single_pole(tmp_path, extra={"onoise_spectrum": output})
        with pytest.raises(MeasureError):
            post.measure(tmp_path)


def test_gain_disagrees(tmp_path):
    print("ac gain at twice or half the noise run's gain")
    for scale in (2.0, 0.5):
        single_pole(tmp_path, gain_scale=scale)
        with pytest.raises(MeasureError, match="differs"):
            post.measure(tmp_path)


def test_gain_frequencies_differ(tmp_path):
    print("ac run on other frequencies")
    single_pole(tmp_path)
    write_gain(tmp_path / post.GAIN, FREQUENCY * 1.1, np.full_like(FREQUENCY, GAIN))
    with pytest.raises(MeasureError, match="frequencies differ"):
        post.measure(tmp_path)


def test_band_too_narrow(tmp_path):
    print("a band that stops before the gain has fallen")
    single_pole(tmp_path, pole=2e10)
    with pytest.raises(MeasureError, match="misses part of the bandwidth"):
        post.measure(tmp_path)


def test_density_frequency_outside_band(tmp_path):
    print("a band that starts above the density's frequency")
    kept = FREQUENCY > 2e6
    with pytest.raises(MeasureError, match="does not reach"):
        post.analyse(FREQUENCY[kept], np.ones(kept.sum()), np.ones(kept.sum()), np.zeros(kept.sum()),
                     np.ones(kept.sum()))


def test_model_includes_missing_cells(tmp_path, monkeypatch):
    print("the model adds the cells that a netlist lacks, following its includes")
    inner = tmp_path / "inner.spice"
    inner.write_text(".subckt comparator inp inn out ibias pd vdd vss\n.ends\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(f'.include "{inner.name}"\n.SUBCKT bias a b\n.ends\n'
                       ".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
                       ".subckt sg13g2_xor2_1 X A B VDD VSS\n.ends\n")
    lines = model.cell_includes(netlist)
    assert lines == [f'.include "{model.ROOT / "analog" / "network.spice"}"']
    netlist.write_text(f'.include "{inner.name}"\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasureError, match="standard-cell"):
        model.cell_includes(netlist)
    netlist.write_text('.include "absent.spice"\n')
    with pytest.raises(MeasureError, match="no such netlist"):
        model.cell_includes(netlist)


def test_model_estimate(tmp_path, monkeypatch):
    print("the model writes the deck under the condition and reads its output")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param vinlo=0.1 vinhi=0.9\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f'.include "{model.ROOT / "analog" / f"{cell}.spice"}"\n'
                               for cell in model.PROJECT_CELLS)
                       + "".join(f".subckt {cell} a b c d\n.ends\n" for cell in model.STANDARD_CELLS))
    condition = Condition(str(header), str(netlist), 1.08, 125.0, {"vinlo": 0.1, "vinhi": 0.9})
    folder = tmp_path / "run"
    ran = []

    def fake_run(path):
        ran.append(path.read_text())
        single_pole(path.parent)

    monkeypatch.setattr(model, "run", fake_run)
    result = model.estimate(condition, folder)
    deck = ran[0]
    assert ".temp 125.0" in (folder / "noise.header.spice").read_text()
    assert ".param vdd=1.08" in (folder / "noise.header.spice").read_text()
    assert f'.include "{netlist}"' in deck
    assert "noise v(xdut.loadp, xdut.loadn) vsource" in deck
    assert deck.count(".include") == 2
    assert result["input_rms"] == pytest.approx(DENSITY * math.sqrt(math.pi / 2 * POLE), rel=2e-3)
    assert result["rppd_share"] == pytest.approx(0.25, rel=1e-6)
    assert "no transient noise" in result["estimate"]


def test_model_run_failure(tmp_path, monkeypatch):
    print("a deck whose run reports an error fails")

    def failing(path):
        raise MeasureError(f"{path.name}: ngspice failed (Error: measure downtrip failed)")

    monkeypatch.setattr(model, "run", failing)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {cell} a\n.ends\n" for cell in model.PROJECT_CELLS + model.STANDARD_CELLS))
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.estimate(Condition(str(header), str(netlist), 1.2, 27.0, {}), tmp_path / "run")


def test_rppd_thermal_noise(tmp_path):
    print("a lone rppd in .noise shows 4kTR, R from its own current sweep")
    assert shutil.which("ngspice"), "ngspice is not installed"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert (kit / "osdi" / "r3_cmc.osdi").is_file(), f"no rppd model under {kit}; set PDK_ROOT"
    shutil.copy(CASES / "rppd_noise.sp", tmp_path)
    (tmp_path / "rppd_header.spice").write_text(f".lib {kit / 'models' / 'cornerRES.lib'} res_typ\n.temp 27\n")
    startup = tmp_path / "startup"
    startup.mkdir()
    (startup / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit / 'osdi' / 'r3_cmc.osdi'}\n")
    finished = subprocess.run(["ngspice", "-b", "rppd_noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(startup)}, timeout=120)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert "error" not in finished.stdout.lower()
    current, columns = read_wrdata(tmp_path / "rppd_dc.txt", ["v(top)"])
    resistance = float(np.polyfit(current, columns["v(top)"], 1)[0])
    assert 12e3 < resistance < 14e3, f"{resistance:.0f} ohm for 50 um by 1 um of rppd"
    frequency, columns = read_wrdata(tmp_path / "rppd_noise.txt", ["onoise_spectrum"])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    print(f"rppd: {resistance:.1f} ohm, {columns['onoise_spectrum'][0] * 1e9:.3f} nV/rtHz, 4kTR gives {expected * 1e9:.3f}")
    assert np.allclose(columns["onoise_spectrum"], expected, rtol=5e-3)


def test_deck_in_a_relative_folder_includes_by_absolute_path(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    condition = Condition(str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"), 1.2, 27.0, {})
    deck = model.write_deck(condition, Path("relative/noise"), 0.505).read_text()
    assert f'.include "{tmp_path / "relative" / "noise" / "noise.header.spice"}"' in deck
    assert ".csparam known=0.505" in deck
