"""Block runs for the model fit, read from synthetic records"""

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model.fit as fit
from rotac.converter import Condition
from rotac.waves import MeasureError
from tests import test_comparator_dc_post as dc_cases
from tests import test_comparator_post as step_cases
from tests import test_delay_post as delay_cases
from tests.test_post import write

VDD = 1.2
VREF = 0.8
LSB = 0.8 / 64
ROOT = Path(__file__).resolve().parent.parent
HEADER = """* run at ss, 1.08 V, 125 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.temp 125
.param vdd=1.08
"""


# network levels

def levels_files(folder, gain=0.38, base=None, vf=0.358, scale=1.0, swap=None, leg_level=None):
    """.dc records of the six networks: ideal R-2R weights times scale, legs of bit swap exchanged."""
    base = base or [0.355 - 0.02 * bit for bit in range(6)]
    sweep = np.array([0.0, 0.005, 0.01])
    for high in range(6):
        leg = {swap[0]: swap[1], swap[1]: swap[0]}.get(high, high) if swap else high
        columns = {}
        for bit in range(6):
            shift = -VREF * 2.0 ** (leg - 6) * gain * scale if 0 < leg and bit < leg else 0.0
            columns[f"v(vp{bit})"] = base[bit] + shift + gain * sweep
        for bit in range(6):
            columns[f"v(vf{bit})"] = np.full(3, vf)
        for bit in range(1, 6):
            level = VDD if bit == high else 0.0
            columns[f"v(b{bit})"] = np.full(3, leg_level if leg_level is not None and bit == high else level)
        write(folder / f"levels{high}.txt", sweep, columns)


def test_network_levels_read_gain_weights_base_and_threshold(tmp_path):
    print("network levels of an ideal R-2R")
    base = [0.35, 0.34, 0.33, 0.32, 0.28, 0.21]
    levels_files(tmp_path, gain=0.378, base=base, vf=0.3581)
    result = fit.network_levels(tmp_path, VDD, VREF)
    assert result["gain"] == pytest.approx([0.378] * 6)
    assert result["base"] == pytest.approx(base)
    assert result["vf"] == pytest.approx([0.3581] * 6)
    assert result["weight"][0][5] == pytest.approx(-0.4 * 0.378)
    assert result["weight"][0][1] == pytest.approx(-0.025 * 0.378)
    assert result["weight"][3][4] == pytest.approx(-0.2 * 0.378)
    assert all(result["weight"][bit][leg] == 0.0 for bit in range(6) for leg in range(6) if leg <= bit)


@pytest.mark.parametrize("case", [{"scale": 2.0}, {"scale": -1.0}, {"swap": (2, 3)}, {"leg_level": 0.6}])
def test_network_levels_far_from_the_ladder_fail(tmp_path, case):
    print(f"network levels with {case}")
    levels_files(tmp_path, **case)
    with pytest.raises(MeasureError):
        fit.network_levels(tmp_path, VDD, VREF)


def test_network_levels_missing_or_garbled_fail(tmp_path):
    levels_files(tmp_path)
    (tmp_path / "levels3.txt").unlink()
    with pytest.raises(MeasureError):
        fit.network_levels(tmp_path, VDD, VREF)
    (tmp_path / "levels3.txt").write_text("v-sweep v(vp5)\n0 0.2\n0.005 nan-ish\n0.01 0.3\n")
    with pytest.raises(MeasureError):
        fit.network_levels(tmp_path, VDD, VREF)


def tau_file(folder, taus, stepped=300e-9):
    time = np.arange(0, 450e-9, 0.02e-9)
    b5 = np.where((time > 100.5e-9) & (time < 200.5e-9), VDD, 0.0)
    source = 0.1 + LSB * np.interp(time, [0, stepped, stepped + 1e-9, 1], [20, 20, 22, 22])
    columns = {"v(b5)": b5, "v(vsource)": source}
    for bit, tau in enumerate(taus):
        event, change = (100.5e-9, -0.15) if bit < 5 else (stepped + 0.5e-9, 0.01)
        after = np.clip(time - event, 0, None)
        columns[f"v(vp{bit})"] = 0.3 + change * (1 - np.exp(-after / tau)) * (time > event)
    write(folder / "network_tau.txt", time, columns)


def test_network_taus_after_bit_5_and_after_the_step(tmp_path):
    print("time constants of six nodes")
    taus = [1.7e-9, 1.8e-9, 1.9e-9, 1.75e-9, 0.9e-9, 1.5e-9]
    tau_file(tmp_path, taus)
    assert fit.network_taus(tmp_path, VDD) == pytest.approx(taus, rel=0.02)


def test_network_taus_without_the_step_or_the_file_fail(tmp_path):
    tau_file(tmp_path, [1.8e-9] * 6, stepped=500e-9)
    with pytest.raises(MeasureError):
        fit.network_taus(tmp_path, VDD)
    (tmp_path / "network_tau.txt").unlink()
    with pytest.raises(MeasureError):
        fit.network_taus(tmp_path, VDD)


# comparator

def offsets_folder(folder, up=0.6e-3, down=-0.2e-3, pair_share=1.0):
    """Reference trips, and each device case moved by its sensitivity times the 2 mV shift."""
    dc_cases.write_case(folder, "ref", up, down, 0.0)
    for device in dc_cases.post.DEVICES:
        moved = 0.002 * (pair_share if device in ("xinp", "xinn") else 0.0)
        dc_cases.write_case(folder, device, up + moved, down + moved, dc_cases.SHIFT)
    dc_cases.write_netlist(folder / "cells.spice")
    dc_cases.write_kit(folder / "kit", pmos=0.002)


def test_comparator_offset_hysteresis_and_sigma(tmp_path):
    print("comparator offset, hysteresis and sigma from two shares")
    offsets_folder(tmp_path, up=0.6e-3, down=-0.2e-3)
    result = fit.comparator_levels(tmp_path, tmp_path / "cells.spice", VDD, tmp_path / "kit")
    assert result["offset"] == pytest.approx(0.2e-3, abs=2e-6)
    assert result["hysteresis"] == pytest.approx(0.8e-3, abs=2e-6)

    # xinp and xinn are devices 1 and 2 of the test netlist: 4 um wide, 0.25 and 0.5 um long
    expected = math.hypot(0.002e-6 / math.sqrt(4e-6 * 0.25e-6), 0.002e-6 / math.sqrt(4e-6 * 0.5e-6))
    assert result["offset_sigma"] == pytest.approx(expected, rel=0.01)


def test_comparator_offset_sign_follows_the_trips(tmp_path):
    offsets_folder(tmp_path, up=-0.1e-3, down=-0.9e-3)
    result = fit.comparator_levels(tmp_path, tmp_path / "cells.spice", VDD, tmp_path / "kit")
    assert result["offset"] == pytest.approx(-0.5e-3, abs=2e-6)
    assert result["hysteresis"] == pytest.approx(0.8e-3, abs=2e-6)


def test_comparator_without_a_case_or_the_kit_fails(tmp_path):
    offsets_folder(tmp_path)
    with pytest.raises(MeasureError):
        fit.comparator_levels(tmp_path, tmp_path / "cells.spice", VDD, tmp_path / "nokit")
    (tmp_path / "comparator_dc_xsinkn_down.txt").write_text("v-sweep v(out) moved\n0 1.2 x\n")
    with pytest.raises(MeasureError):
        fit.comparator_levels(tmp_path, tmp_path / "cells.spice", VDD, tmp_path / "kit")


def test_trip_centre_is_where_vp0_meets_vf0_plus_offset():
    levels = {"base": [0.355, 0, 0, 0, 0, 0], "weight": [[0, 0, 0, 0, 0, -0.15]] + [[0] * 6] * 5,
              "vf": [0.358] * 6, "gain": [0.378] * 6}
    centre = fit.trip_centre(levels, 0.5e-3, 0.1)
    assert centre == pytest.approx(0.1 + (0.358 + 0.5e-3 - 0.205) / 0.378)
    assert fit.trip_centre(levels, -0.5e-3, 0.1) < centre


def test_step_delays_by_name(tmp_path):
    print("comparator step delays")
    time, source, out = step_cases.step_waves()
    write(tmp_path / "comparator_steps.txt", time, {"v(vsource)": source, "v(out)": out})
    delays = fit.step_delays(tmp_path, VDD, LSB)
    for key, name in fit.STEP_NAMES.items():
        assert delays[name] == pytest.approx(step_cases.DELAYS[key], abs=0.1e-9)


def test_step_delays_with_a_missed_step_or_no_file_fail(tmp_path):
    delays = dict(step_cases.DELAYS)
    delays[("quarter", False)] = 80e-9
    time, source, out = step_cases.step_waves(delays)
    write(tmp_path / "comparator_steps.txt", time, {"v(vsource)": source, "v(out)": out})
    with pytest.raises(MeasureError):
        fit.step_delays(tmp_path, VDD, LSB)
    (tmp_path / "comparator_steps.txt").unlink()
    with pytest.raises(MeasureError):
        fit.step_delays(tmp_path, VDD, LSB)


# delay and hold

def test_trim_delays_keep_rise_and_fall_of_each_code(tmp_path):
    print("delay of sixteen codes")
    for code in range(16):
        nominal = 1e-9 * 1.37 ** code
        delay_cases.sweep_file(tmp_path, code, nominal, 1.1 * nominal)
    result = fit.trim_delays(tmp_path, VDD)
    assert result["rise"] == pytest.approx([1e-9 * 1.37 ** code for code in range(16)], rel=0.01)
    assert result["fall"] == pytest.approx([1.1e-9 * 1.37 ** code for code in range(16)], rel=0.01)


def test_trim_delays_without_a_code_fail(tmp_path):
    for code in range(15):
        delay_cases.sweep_file(tmp_path, code, 1e-9, 1e-9)
    with pytest.raises(MeasureError):
        fit.trim_delays(tmp_path, VDD)


def hold_record(folder, lone=((1.0, 5.0), (1.0, 5.0)), limit=80.0, end=500.0):
    """A lone G0 edge at 100 ns and back at 150 ns, a lone G1 edge at 200 ns and back at 250 ns, each
    copy 5 ns later, then G5 from 300 ns with its copy at 450 ns."""
    time = np.arange(0, end * 1e-9, 0.05e-9)
    columns = {}
    for bit in range(6):
        edges = {0: [100.0, 150.0], 1: [200.0, 250.0], 5: [300.0, 455.0]}.get(bit, [])
        copies = {0: [105.0, 155.0], 1: [205.0, 255.0], 5: [450.0, 460.0]}.get(bit, [])
        columns[f"v(g{bit})"] = VDD * (np.searchsorted(np.sort(edges), time * 1e9, side="right") % 2)
        columns[f"v(gd{bit})"] = VDD * (np.searchsorted(np.sort(copies), time * 1e9, side="right") % 2)
    intervals = [(100 + lone[0][0], 105 + lone[0][1]), (151.0, 156.0), (200 + lone[1][0], 205 + lone[1][1]),
                 (251.0, 256.0), (301.0, 300 + limit)]
    hold = np.zeros(time.shape)
    for rise, fall in intervals:
        hold[(time >= rise * 1e-9) & (time < fall * 1e-9)] = VDD
    columns["v(hold)"] = hold
    # started 0.8 ns after each lone copy until the hold falls, armed low for 12 ns after it falls
    started, armed = np.zeros(time.shape), np.full(time.shape, VDD)
    for copy, (_, quiet) in zip([105.0, 205.0], lone):
        started[(time >= (copy + 0.8) * 1e-9) & (time < (copy + quiet) * 1e-9)] = VDD
        armed[(time >= (copy + quiet) * 1e-9) & (time < (copy + quiet + 12.0) * 1e-9)] = 0.0
    columns["v(xdut.started)"], columns["v(xdut.armed)"] = started, armed
    write(folder / "hold_times.txt", time, columns)


@pytest.mark.parametrize("lone, quiet", [(((1.0, 1.2), (1.5, 3.0)), 3.0), (((1.5, 1.2), (1.0, 5.0)), 5.0)])
def test_hold_times_take_the_longer_assertion_and_the_quiet_of_the_g1_edge(tmp_path, lone, quiet):
    print(f"hold times with lone edges {lone}")
    hold_record(tmp_path, lone=lone, limit=72.0)
    result = fit.hold_times(tmp_path, VDD)
    assert result["assert"] == pytest.approx(1.5e-9, abs=0.1e-9)
    assert result["quiet"] == pytest.approx(quiet * 1e-9, abs=0.1e-9)
    assert result["release_limit"] == pytest.approx(72e-9, abs=0.1e-9)
    assert result["arm"] == pytest.approx(0.8e-9, abs=0.1e-9)
    assert result["rest"] == pytest.approx(12e-9, abs=0.1e-9)


def test_hold_times_of_a_hold_that_never_releases_fail(tmp_path):
    hold_record(tmp_path, limit=400.0)
    with pytest.raises(MeasureError):
        fit.hold_times(tmp_path, VDD)
    (tmp_path / "hold_times.txt").write_text("time v(g0)\n0 0\n")
    with pytest.raises(MeasureError):
        fit.hold_times(tmp_path, VDD)


# rppd mismatch

def write_rppd_lib(root, rsh=1.5, width=0.01, length=0.01, drop=None):
    path = root / fit.RPPD_MISMATCH_LIB
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [".subckt rhigh 1 2 bn", "+smm_rsh=5", ".ends rhigh", ".subckt rppd 1 2 bn", ".model res_rppd r3_cmc"]
    for name, value in (("smm_rsh", rsh), ("smm_w", width), ("smm_l", length)):
        if name != drop:
            lines.append(f"+{name}={value} ; comment")
    path.write_text("\n".join([*lines, ".ends rppd", ""]))


def test_rppd_mismatch_reads_the_rppd_block_only(tmp_path):
    write_rppd_lib(tmp_path, rsh=1.5, width=0.02, length=0.03)
    assert fit.rppd_mismatch(tmp_path) == {"smm_rsh": 1.5, "smm_w": 0.02, "smm_l": 0.03}


def test_rppd_mismatch_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.rppd_mismatch(tmp_path / "nokit")
    write_rppd_lib(tmp_path, drop="smm_w")
    with pytest.raises(MeasureError):
        fit.rppd_mismatch(tmp_path)


def test_resistor_sigma_of_a_known_resistor():
    mismatch = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    # 1 um by 100 um: 0.15 % from the sheet, 0.1 % from the width, 0.01 % from the length
    assert fit.resistor_sigma(mismatch, 1e-6, 100e-6) == pytest.approx(math.sqrt(0.0015 ** 2 + 0.001 ** 2 + 0.0001 ** 2))
    assert fit.resistor_sigma(mismatch, 0.5e-6, 100e-6) > fit.resistor_sigma(mismatch, 1e-6, 100e-6)


DIVIDER = """.subckt network vin vref b5 b4 b3 b2 b1 vp5 vp4 vp3 vp2 vp1 vp0 vf5 vf4 vf3 vf2 vf1 vf0 vss
xrvftop0a vref vf0 vss rppd w=1.0u l=192.2u
xrvin0 vin vp0 vss rppd w=1.0u l={top}u $ input
xrpg0 vp0 vss vss rppd w=1.0u l={bottom}u
.ends network
"""


def test_vp_level_of_a_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.format(top=100, bottom=300))
    resistors, switches = fit.network_parts(netlist, 0)
    assert [name for name, *_ in resistors] == ["xrvin0", "xrpg0"] and switches == {}
    ohms = [fit.rppd_ohms(width, length) for *_, width, length in resistors]
    assert fit.vp_level(resistors, switches, ohms, 1.0, set(), VREF) == pytest.approx(ohms[1] / sum(ohms))
    assert fit.vp_level(resistors, switches, [100.0, 300.0], 0.4, set(), VREF) == pytest.approx(0.3)


def test_network_parts_of_a_garbled_or_missing_netlist_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DIVIDER.format(top="1x0", bottom=300))
    with pytest.raises(MeasureError):
        fit.network_parts(netlist, 0)
    with pytest.raises(MeasureError):
        fit.network_parts(tmp_path / "none.spice", 0)
    netlist.write_text(DIVIDER.format(top=100, bottom=300).replace("network", "other"))
    with pytest.raises(MeasureError):
        fit.network_parts(netlist, 0)


def test_weight_sigma_of_the_project_network(tmp_path):
    print("weight sigma of analog/network.spice")
    write_rppd_lib(tmp_path)
    netlist = ROOT / "analog" / "network.spice"
    resistors, switches = fit.network_parts(netlist, 0)
    assert sorted(switches) == [1, 2, 3, 4, 5]
    ohms = [fit.rppd_ohms(width, length) for *_, width, length in resistors]

    # the legs weigh in binary steps, bit 5 lowering VP by 0.4 V at the source, 0.343 V at the pin
    low = fit.vp_level(resistors, switches, ohms, 0.0, set(), VREF)
    gain = fit.vp_level(resistors, switches, ohms, 1.0, set(), VREF) - low
    changes = {leg: fit.vp_level(resistors, switches, ohms, 0.0, {leg}, VREF) - low for leg in switches}
    assert changes[5] / gain == pytest.approx(-0.343, rel=0.02)
    for leg in switches:
        assert changes[leg] / changes[5] == pytest.approx(2.0 ** (leg - 5), rel=0.02)

    sigmas = fit.weight_sigmas(netlist, tmp_path, VREF)
    assert all(sigmas[bit][leg] == 0.0 for bit in range(6) for leg in range(bit + 1))
    assert all(1e-3 < sigmas[bit][leg] < 2e-2 for bit in range(5) for leg in range(bit + 1, 6))

    # twice every coefficient gives twice every sigma
    write_rppd_lib(tmp_path, rsh=3.0, width=0.02, length=0.02)
    assert fit.weight_sigmas(netlist, tmp_path, VREF) == [pytest.approx([2 * value for value in row], rel=1e-3)
                                                           for row in sigmas]


# runs

def test_process_of_a_header():
    assert fit.process_of(HEADER) == "ss"
    with pytest.raises(MeasureError):
        fit.process_of(".lib /kit/models/cornerRES.lib res_typ\n")


def condition(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    if not (tmp_path / "cells.spice").exists():
        (tmp_path / "cells.spice").write_text("* cells\n")
    return Condition(str(header), str(tmp_path / "cells.spice"), 1.2, 27.0,
                     {"vref": 0.8, "ibias": 10e-6, "rsrc": 1000, "vinlo": 0.1, "vinhi": 0.9})


def test_compose_sets_the_condition_and_resolves_includes(tmp_path):
    deck = tmp_path / "decks" / "probe.sp"
    deck.parent.mkdir()
    deck.write_text("ROTAC probe\n.include ../shared.spice\nvprobe a 0 {centre}\n.end\n")
    path = fit.compose(condition(tmp_path), deck, tmp_path / "run", {"centre": 0.5084})
    text = path.read_text()
    assert text.startswith("* ROTAC fit probe")
    assert ".temp 27.0" in text and ".param vdd=1.2" in text and ".param vdd=1.08" not in text
    assert f'.include "{tmp_path / "shared.spice"}"' in text
    assert ".param centre=0.5084" in text
    assert text.index(".param centre") < text.index("vprobe")


def test_compose_without_the_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        fit.compose(condition(tmp_path), tmp_path / "none.sp", tmp_path / "run")


def test_simulate_fails_on_an_error_in_the_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    deck = tmp_path / "probe.sp"
    deck.write_text("ROTAC probe\n.end\n")

    def run(command, cwd, stdout, stderr):
        stdout.write("Circuit: probe\nError: no such vector v(out)\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(fit.subprocess, "run", run)
    with pytest.raises(MeasureError, match="no such vector"):
        fit.simulate(condition(tmp_path), deck, tmp_path / "run")


def test_simulate_fails_on_an_exit_code_or_without_start_up_file(tmp_path, monkeypatch):
    deck = tmp_path / "probe.sp"
    deck.write_text("ROTAC probe\n.end\n")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(MeasureError):
        fit.simulate(condition(tmp_path), deck, tmp_path / "run")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setattr(fit.subprocess, "run", lambda command, **_: subprocess.CompletedProcess(command, 1))
    with pytest.raises(MeasureError, match="exit 1"):
        fit.simulate(condition(tmp_path), deck, tmp_path / "run")


def test_measure_checks_the_process_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "simulate", lambda *_: pytest.fail("no run may start"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="process is ss"):
        fit.measure(condition(tmp_path), tmp_path / "out", process="tt", report=lambda _: None)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(MeasureError):
        fit.measure(condition(tmp_path), tmp_path / "out", report=lambda _: None)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    missing = condition(tmp_path)
    missing.netlist = str(tmp_path / "none.spice")
    with pytest.raises(MeasureError, match="none.spice"):
        fit.measure(missing, tmp_path / "out", report=lambda _: None)


def test_measure_places_each_run_and_writes_every_figure(tmp_path, monkeypatch):
    print("measure with synthetic records in place of every run")
    kit = tmp_path / "kit"
    dc_cases.write_kit(kit)
    write_rppd_lib(kit)
    dc_cases.write_netlist(tmp_path / "cells.spice")
    with (tmp_path / "cells.spice").open("a") as netlist:
        netlist.write((ROOT / "analog" / "network.spice").read_text())
    monkeypatch.setenv("PDK_ROOT", str(kit))
    taus = [1.7e-9, 1.8e-9, 1.9e-9, 1.75e-9, 0.9e-9, 1.5e-9]
    placed = {}

    def simulate(condition, deck, folder, params=None):
        folder.mkdir(parents=True, exist_ok=True)
        placed[Path(deck).stem] = params
        if Path(deck).stem == "network_levels":
            levels_files(folder, gain=0.378, vf=0.3581)
        elif Path(deck).stem == "comparator_offsets":
            for device in dc_cases.post.DEVICES:
                dc_cases.write_case(folder, device, 0.6e-3, -0.2e-3, dc_cases.SHIFT)
            dc_cases.write_case(folder, "ref", 0.6e-3, -0.2e-3, 0.0)
        elif Path(deck).stem == "comparator_steps":
            time, source, out = step_cases.step_waves()
            write(folder / "comparator_steps.txt", time, {"v(vsource)": source, "v(out)": out})
        elif Path(deck).stem == "network_tau":
            tau_file(folder, taus)
        elif Path(deck).stem == "delay_codes":
            for code in range(16):
                delay_cases.sweep_file(folder, code, 1e-9 * 1.37 ** code, 1.1e-9 * 1.37 ** code)
        else:
            hold_record(folder, limit=72.0)

    monkeypatch.setattr(fit, "simulate", simulate)
    measured = fit.measure(condition(tmp_path), tmp_path / "out", jobs=2, process="ss", report=print)
    assert sorted(placed) == ["comparator_offsets", "comparator_steps", "delay_codes", "hold_times", "network_levels",
                              "network_tau"]
    assert placed["comparator_offsets"] == {"threshold": pytest.approx(0.3581)}
    assert placed["comparator_steps"] == {"centre": pytest.approx(measured["comparator"]["centre"])}
    assert measured["comparator"]["centre"] == pytest.approx(fit.trip_centre(measured["network"], 0.2e-3, 0.1))
    assert measured["condition"] == {"vdd": 1.2, "temp": 27.0, "process": "ss"}
    assert measured["lsb"] == pytest.approx(LSB)
    assert measured["network"]["tau"] == pytest.approx(taus, rel=0.02)
    assert measured["comparator"]["delays"]["quarter_rise"] == pytest.approx(7e-9, abs=0.1e-9)
    assert measured["delay"]["fall"][15] == pytest.approx(1.1e-9 * 1.37 ** 15, rel=0.01)
    assert measured["hold"]["release_limit"] == pytest.approx(72e-9, abs=0.1e-9)
    assert 0 < measured["weight_sigma"] < 0.02 and measured["weight_sigma_source"]
    assert measured["comparator"]["offset_sigma_source"].startswith("comparator_dc")
    written = json.loads((tmp_path / "out" / "measured.json").read_text())
    assert written["network"]["weight"] == measured["network"]["weight"]


def test_measure_fails_where_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    def simulate(condition, deck, folder, params=None):
        raise MeasureError(f"{Path(deck).stem}: ngspice reported: timestep too small")

    monkeypatch.setattr(fit, "simulate", simulate)
    with pytest.raises(MeasureError, match="timestep too small"):
        fit.measure(condition(tmp_path), tmp_path / "out", jobs=1, report=print)
    assert not (tmp_path / "out" / "measured.json").exists()
