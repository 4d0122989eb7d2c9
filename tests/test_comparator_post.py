"""Comparator bench post-processing on synthetic waveforms"""

import os
from pathlib import Path

import numpy as np
import pytest

import benches.comparator_post as post
from rotac.waves import MeasureError

VDD = 1.2
LSB = 0.8 / 64
CENTRE = 0.5125
CASES = Path(__file__).resolve().parent / "cases"


def write(path, time, columns, scale="time"):
    names = list(columns)
    lines = [" ".join([scale, *names])]
    lines += [" ".join(f"{value:.12e}" for value in [moment, *(columns[name][k] for name in names)])
              for k, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def comparator(time, source, up, down, lag):
    """Output of an ideal comparator with trips up and down, each seen lag seconds late."""
    state, out = False, np.zeros_like(source)
    pending = None
    for k, (moment, level) in enumerate(zip(time, source)):
        wanted = level > up if not state else not level < down
        if wanted != state and pending is None:
            pending = moment + lag
        if pending is not None and moment >= pending:
            state, pending = not state, None
        out[k] = VDD * state
    return out


def sweep(up, down, fast=60e3, slow=30e3, window=0.012, lag=10e-9):
    knots = [(0, -1), (30e-9, -1)]
    for rate in (fast, slow):
        span = 2 * window / rate
        knots += [(knots[-1][0] + span, 1), (knots[-1][0] + span + 20e-9, 1),
                  (knots[-1][0] + 2 * span + 20e-9, -1), (knots[-1][0] + 2 * span + 40e-9, -1)]
    moments, signs = zip(*knots)
    time = np.arange(0, moments[-1], 0.1e-9)
    source = CENTRE + window * np.interp(time, moments, signs)
    return time, source, comparator(time, source, up, down, lag)


SCHEDULE = [(0, -1), (40, 1), (90, -1), (140, 0.25), (200, 1), (240, -0.25), (300, -16), (350, 1), (400, 16), (450, -1)]
DELAYS = {("lsb", True): 3e-9, ("lsb", False): 4e-9, ("quarter", True): 7e-9, ("quarter", False): 5e-9,
          ("overload", True): 6e-9, ("overload", False): 6.5e-9}


def step_waves(delays=DELAYS, end=500e-9):
    knots = [(0.0, SCHEDULE[0][1])]
    for start, level in SCHEDULE[1:]:
        knots += [(start * 1e-9, knots[-1][1]), (start * 1e-9 + 1e-9, level)]
    knots.append((end, knots[-1][1]))
    time = np.arange(0, end, 0.05e-9)
    moments, levels = zip(*knots)
    source = CENTRE + LSB * np.interp(time, moments, levels)
    out = np.zeros_like(time)
    state = False
    for (start, level), (_, before) in zip(SCHEDULE[1:], SCHEDULE[:-1]):
        key = post.DECISIONS.get((float(before), float(level)))
        if key is None:
            continue
        name, rising = key
        edge = start * 1e-9 + 0.5e-9 + delays[(name, rising)]
        out = np.where(time >= edge, VDD * rising, out)
    return time, source, out


def test_sweep_extrapolates_to_zero_rate():
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001)
    vp = 0.4 * (source - CENTRE) + 0.36 + 0.0003
    vf = np.full_like(source, 0.36)
    trips, chatter = post.sweep_trips(time, source, vp, vf, out, VDD)
    assert chatter == 0
    assert trips["up"][0] == pytest.approx(CENTRE + 0.002, abs=20e-6)
    assert trips["down"][0] == pytest.approx(CENTRE - 0.001, abs=20e-6)
    assert trips["up"][1] == pytest.approx(0.4 * 0.002 + 0.0003, abs=10e-6)
    assert trips["down"][1] == pytest.approx(-0.4 * 0.001 + 0.0003, abs=10e-6)


def test_sweep_ignores_the_kick_at_each_decision():
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001)
    vp = 0.4 * (source - CENTRE) + 0.36
    flips = np.nonzero(np.diff(out) != 0)[0]
    for index in flips:
        vp += 0.002 * np.exp(-np.clip(time - time[index], 0, None) / 5e-9) * (time >= time[index])
    trips, chatter = post.sweep_trips(time, source, vp, np.full_like(source, 0.36), out, VDD)
    assert (trips["up"][1] + trips["down"][1]) / 2 == pytest.approx(0.4 * 0.0005, abs=10e-6)


def test_sweep_counts_chatter():
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001)
    rise = np.nonzero(np.diff(out) > 0)[0][1]
    out[rise + 20:rise + 40] = 0.0
    _, chatter = post.sweep_trips(time, source, source, np.zeros_like(source), out, VDD)
    assert chatter == 2


def test_sweep_rejects_a_missing_trip():
    time, source, out = sweep(CENTRE + 0.02, CENTRE - 0.001)
    with pytest.raises(MeasureError):
        post.sweep_trips(time, source, source, source, out, VDD)


def test_sweep_rejects_equal_rates():
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001, fast=40e3, slow=40e3)
    with pytest.raises(MeasureError):
        post.sweep_trips(time, source, source, source, out, VDD)


def test_steps_find_every_edge():
    time, source, _ = step_waves()
    found = post.steps(time, source)
    assert len(found) == len(SCHEDULE) - 1
    assert found[0][0] == pytest.approx(40.5e-9, abs=0.06e-9)
    assert found[0][1] == pytest.approx(CENTRE - LSB)
    assert found[-1][2] == pytest.approx(CENTRE - LSB)


def test_delays_keep_rise_and_fall_apart():
    time, source, out = step_waves()
    delays, _ = post.decision_delays(time, source, out, VDD, LSB)
    for key, value in DELAYS.items():
        assert delays[key] == pytest.approx(value, abs=0.1e-9)
    swapped = {(name, not rising): value for (name, rising), value in DELAYS.items()}
    time, source, out = step_waves(swapped)
    delays, _ = post.decision_delays(time, source, out, VDD, LSB)
    assert delays[("lsb", True)] == pytest.approx(4e-9, abs=0.1e-9)
    assert delays[("quarter", False)] == pytest.approx(7e-9, abs=0.1e-9)


def test_delays_fail_without_an_output_edge():
    time, source, out = step_waves()
    out = np.where((time > 140e-9) & (time < 205e-9), 0.0, out)
    delays, _ = post.decision_delays(time, source, out, VDD, LSB)
    assert ("quarter", True) not in delays
    assert delays[("quarter", False)] == pytest.approx(5e-9, abs=0.1e-9)


def test_kickback_reads_dip_and_charge():
    time, source, _ = step_waves()
    _, levels = post.decision_delays(time, source, step_waves()[2], VDD, LSB)
    vf = np.full_like(time, 0.36)
    vf -= 0.0008 * np.exp(-((time - 320e-9) / 5e-9) ** 2)
    vf += 0.0003 * np.exp(-((time - 420e-9) / 5e-9) ** 2)
    current = 2e-15 / 4e-9 * ((time > 301e-9) & (time < 305e-9))
    current -= 2e-15 / 4e-9 * ((time > 351e-9) & (time < 355e-9))
    excursion, charge = post.kickback(time, levels, vf, current)
    assert excursion == pytest.approx(0.0008, rel=0.01)
    assert charge == pytest.approx(2e-15, rel=0.02)


def test_idle_current_picks_each_window():
    time = np.arange(0, 100e-9, 0.1e-9)
    supply = np.where(time < 50e-9, -40e-6, -60e-6)
    low, high = post.idle_current(time, supply, [40e-9, 90e-9])
    assert low == pytest.approx(40e-6)
    assert high == pytest.approx(60e-6)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        post.read_wrdata(CASES / "comparator_garbled.txt", ["v(vsource)", "v(out)"])


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001)
    write(tmp_path / "comparator_sweep.txt", time,
          {"v(vsource)": source, "v(vp0)": 0.36 + 0.4 * (source - CENTRE), "v(vf0)": np.full_like(time, 0.36), "v(out)": out})
    time, source, out = step_waves()
    write(tmp_path / "comparator_steps.txt", time,
          {"v(vsource)": source, "v(vf0)": np.full_like(time, 0.36), "v(out)": out,
           "i(vdut)": np.full_like(time, -55e-6), "i(vmeter_inn)": np.zeros_like(time),
           "v(xdut.tail)": np.full_like(time, 0.9), "v(vdut)": np.full_like(time, VDD)})
    frequency = np.array([5e6, 12.5e6, 20e6])
    write(tmp_path / "comparator_cin.txt", frequency, {"cin": np.full(3, 30e-15)}, scale="frequency")
    for name, value in (("DIR", str(tmp_path)), ("VDD", "1.2"), ("VINLO", "0.1"), ("VINHI", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    post.main()
    text = capsys.readouterr().out
    read = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}
    assert read["hysteresis_mv"] == pytest.approx(3.0, abs=0.03)
    assert read["offset_mv"] == pytest.approx(0.2, abs=0.01)
    assert read["delay_lsb_ns"] == pytest.approx(4.0, abs=0.1)
    assert read["quarter_ratio"] == pytest.approx(7 / 4, abs=0.05)
    assert read["idd_ua"] == pytest.approx(55, abs=0.1)
    assert read["tail_headroom_mv"] == pytest.approx(300, abs=0.1)
    assert read["cin_ff"] == pytest.approx(30, abs=0.01)


def test_main_fails_on_a_missed_step(tmp_path, monkeypatch, capsys):
    time, source, out = sweep(CENTRE + 0.002, CENTRE - 0.001)
    write(tmp_path / "comparator_sweep.txt", time,
          {"v(vsource)": source, "v(vp0)": 0.36 + 0.4 * (source - CENTRE), "v(vf0)": np.full_like(time, 0.36), "v(out)": out})
    time, source, out = step_waves()
    out = np.where((time > 140e-9) & (time < 205e-9), 0.0, out)
    write(tmp_path / "comparator_steps.txt", time,
          {"v(vsource)": source, "v(vf0)": np.full_like(time, 0.36), "v(out)": out,
           "i(vdut)": np.full_like(time, -55e-6), "i(vmeter_inn)": np.zeros_like(time),
           "v(xdut.tail)": np.full_like(time, 0.9), "v(vdut)": np.full_like(time, VDD)})
    write(tmp_path / "comparator_cin.txt", np.array([5e6, 12.5e6, 20e6]), {"cin": np.full(3, 30e-15)}, scale="frequency")
    for name, value in (("DIR", str(tmp_path)), ("VDD", "1.2"), ("VINLO", "0.1"), ("VINHI", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(MeasureError):
        post.main()
    text = capsys.readouterr().out
    read = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}
    assert read["delay_quarter_fall_ns"] == pytest.approx(5, abs=0.1)
    assert "delay_quarter_rise_ns" not in read


def test_main_fails_without_files(tmp_path, monkeypatch):
    for name, value in (("DIR", str(tmp_path)), ("VDD", "1.2"), ("VINLO", "0.1"), ("VINHI", "0.9")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(MeasureError):
        post.main()
