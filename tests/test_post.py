"""Bench post-processing on written waveforms"""

import numpy as np
import pytest

import benches.post as post
from rotac.waves import MeasureError

PARAMS = {"vdd": 1.2, "vinlo": 0.1, "vinhi": 0.9}
LSB = 0.8 / 64


def figures(out, name):
    return [float(line.split("=")[1]) for line in out.splitlines() if line.startswith(f"{name} =")]


def write(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in [moment, *(columns[name][k] for name in names)]) for k, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def staircase_file(path, misread=None):
    centres = [0, 4, 8, 13, 17, 21, 25, 29, 34, 38, 42, 46, 50, 55, 59, 63]
    time = np.arange(0, 1600e-9, 0.5e-9)
    step = np.minimum((time // 100e-9).astype(int), 15)
    source = np.array([0.1 + (centres[k] + 0.5) * LSB for k in step])
    shown = np.array([centres[k] for k in step])
    if misread is not None:
        shown = np.where(step == misread[0], misread[1], shown)
    columns = {"v(vsource)": source}
    for bit in range(5, -1, -1):
        columns[f"v(d{bit})"] = 1.2 * ((shown >> bit) & 1)
    write(path, time, columns)


def test_staircase_reads_every_centre(tmp_path, capsys):
    staircase_file(tmp_path / "staircase.txt")
    post.staircase(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "code_errors") == [0] and figures(out, "max_code_error") == [0]


def test_staircase_counts_a_misread_code(tmp_path, capsys):
    staircase_file(tmp_path / "staircase.txt", misread=(10, 40))
    post.staircase(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "code_errors") == [1] and figures(out, "max_code_error") == [2]


def test_staircase_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.staircase(tmp_path, PARAMS)


def ramp_file(path, transfer):
    """The ramp bench's waveforms, with B read as transfer(source volts), an array of codes."""
    time = np.arange(0, 6700e-9, 0.5e-9)
    source = np.interp(time, [0, 200e-9, 6600e-9, 6700e-9], [0.1, 0.1, 0.9, 0.9])
    shown = transfer(source)
    columns = {"v(vsource)": source}
    for bit in range(5, -1, -1):
        columns[f"v(b{bit})"] = 1.2 * ((shown >> bit) & 1)
    write(path, time, columns)


def test_ramp_of_an_ideal_converter(tmp_path, capsys):
    def transfer(source):
        shown = np.clip(np.floor((source - 0.1) / LSB), 0, 63).astype(int)
        shown[(shown == 30)] = 29  # code 30 missing, 29 twice as wide
        return shown

    ramp_file(tmp_path / "ramp.txt", transfer)
    post.ramp(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "missing_codes") == [1]
    assert figures(out, "dnl_lsb") == [pytest.approx(1.0, abs=0.01)]


def test_ramp_end_transitions_of_a_stretched_converter(tmp_path, capsys):
    ramp_file(tmp_path / "ramp.txt", lambda source: np.clip(np.floor((source - 0.1) / LSB / 1.005 - 0.2), 0, 63).astype(int))
    post.ramp(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "first_transition_lsb") == [pytest.approx(1.2 * 1.005, abs=0.01)]
    assert figures(out, "last_transition_lsb") == [pytest.approx(63.2 * 1.005, abs=0.01)]


def hysteresis_files(folder, up=0.0021, down=-0.0009, delay=10e-9, tail_slope=-0.01, shift=0.0):
    """Sweeps up and down across each bit's transition at two rates, as the deck makes them.

    Every transition c of the converter trips at its level plus shift plus up (rising) or plus down
    (falling), late by delay times the sweep rate, so the code carries its neighbours' transitions.
    """
    knots, moment = [(0.0, 0.1), (100e-9, 0.1)], 100e-9
    for bit, code in post.HYSTERESIS_CODES.items():
        centre = 0.1 + LSB * code
        knots += [(moment + 2e-9, centre - post.BELOW), (moment + 62e-9, centre - post.BELOW)]
        moment += 62e-9
        for duration in (425e-9, 212.5e-9):
            for target in (centre + post.ABOVE, centre - post.BELOW):
                moment += duration
                knots.append((moment, target))
    time = np.arange(0, moment, 0.5e-9)
    source = np.interp(time, *zip(*knots))
    rate = np.abs(np.gradient(source, time))
    shown, code = [], 0
    for volts, speed in zip(source, rate):
        while code < 63 and volts > 0.1 + (code + 1) * LSB + shift + up + speed * delay:
            code += 1
        while code > 0 and volts < 0.1 + code * LSB + shift + down - speed * delay:
            code -= 1
        shown.append(code)
    shown = np.array(shown)
    columns = {"v(vsource)": source}
    for bit in range(6):
        columns[f"v(b{bit})"] = 1.2 * ((shown >> bit) & 1)
    for bit in range(6):
        columns[f"v(xcompare{bit}.tail)"] = np.full(time.shape, 1.0 + tail_slope * (bit - 2.5))
    write(folder / "hysteresis.txt", time, columns)


@pytest.mark.parametrize("tail_slope", [-0.01, 0.01])
def test_hysteresis_is_up_trip_less_down_trip_at_zero_rate(tmp_path, capsys, tail_slope):
    hysteresis_files(tmp_path, tail_slope=tail_slope)
    post.hysteresis(tmp_path, PARAMS)
    out = capsys.readouterr().out
    # the 0.5 ns sample step puts each trip up to 80 uV late
    assert figures(out, "hysteresis_mv") == [pytest.approx(3.0, abs=0.2)] * 6
    assert figures(out, "tail_headroom_mv") == [pytest.approx(175, abs=1e-6)]


@pytest.mark.parametrize("trips", [(0.0041, 0.0011, 0.0), (0.0011, -0.0039, 20e-9)])
def test_hysteresis_of_unequal_trips_and_delays(tmp_path, capsys, trips):
    up, down, delay = trips
    hysteresis_files(tmp_path, up=up, down=down, delay=delay)
    post.hysteresis(tmp_path, PARAMS)
    assert figures(capsys.readouterr().out, "hysteresis_bit0_mv") == [pytest.approx((up - down) * 1e3, abs=0.2)]


@pytest.mark.parametrize("shift", [-0.014, 0.008])
def test_hysteresis_where_the_transfer_has_moved(tmp_path, capsys, shift):
    hysteresis_files(tmp_path, shift=shift)
    post.hysteresis(tmp_path, PARAMS)
    assert figures(capsys.readouterr().out, "hysteresis_mv") == [pytest.approx(3.0, abs=0.2)] * 6


def test_hysteresis_with_no_trip_fails(tmp_path):
    hysteresis_files(tmp_path, up=0.02)
    with pytest.raises(MeasureError):
        post.hysteresis(tmp_path, PARAMS)


@pytest.mark.parametrize("pairs", [((80e3, 0.5), (160e3, 0.6)), ((160e3, 0.6), (80e3, 0.5))])
def test_zero_rate_takes_the_trip_back_along_the_line(pairs):
    first, second = sorted(pairs)
    assert post.zero_rate(first, second) == pytest.approx(0.4)


def pd_file(path, wake_ns=30.0, idd_off=0.4e-6):
    time = np.arange(0, 1000e-9, 0.2e-9)
    pd = np.where(time < 600e-9, 1.2, 0.0)
    shown = np.where(time < 600e-9 + wake_ns * 1e-9, 0, 21)
    columns = {"v(pd)": pd, "v(vsource)": np.full(time.shape, 0.1 + 21.5 * LSB), "idd": np.where(pd > 0, idd_off, 400e-6),
               "iref": np.where(pd > 0, 110e-6, 120e-6), "ibias": np.full(time.shape, 10e-6)}
    for bit in range(5, -1, -1):
        columns[f"v(d{bit})"] = 1.2 * ((shown >> bit) & 1)
    write(path, time, columns)


def test_power_down_current_and_wake_up(tmp_path, capsys):
    pd_file(tmp_path / "pd.txt")
    post.power_down(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "idd_ua") == [pytest.approx(0.4, abs=1e-6)] and figures(out, "pd_code") == [0]
    assert figures(out, "iref_ua") == [pytest.approx(110, abs=1e-6)] and figures(out, "ibias_ua") == [pytest.approx(10, abs=1e-6)]
    assert figures(out, "wake_ns") == [pytest.approx(30.0, abs=0.3)]


def test_fast_triangle_counts_missing_codes(tmp_path, capsys):
    time = np.arange(0, 2100e-9, 0.1e-9)
    source = np.interp(time, [0, 100e-9, 1100e-9, 2100e-9], [0.1, 0.1, 0.9, 0.1])
    shown = np.clip(np.floor((np.interp(time - 10e-9, time, source) - 0.1) / LSB), 0, 63).astype(int)
    shown[shown == 17] = 16
    columns = {"v(vsource)": source}
    for bit in range(5, -1, -1):
        columns[f"v(d{bit})"] = 1.2 * ((shown >> bit) & 1)
    write(tmp_path / "fast.txt", time, columns)
    post.fast(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "codes_missing") == [1] and figures(out, "false_code_ns") == [0]


@pytest.mark.parametrize("tau", [0.8e-9, 1.6e-9])
def test_time_constant_of_an_exponential(tau):
    time = np.arange(0, 400e-9, 0.01e-9)
    values = np.where(time < 100e-9, 0.3, 0.3 - 0.16 * (1 - np.exp(-(time - 100e-9) / tau)))
    assert post.time_constant(time, values, 100e-9) == pytest.approx(tau, rel=0.02)


def test_time_constant_of_a_node_that_does_not_move_fails():
    time = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        post.time_constant(time, np.full(time.shape, 0.3), 100e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_past_the_settled_value_after_the_largest_excursion(sign):
    time = np.arange(0, 200e-9, 0.05e-9)
    swing = np.where(time < 10e-9, 0.0, -0.11 * np.exp(-(time - 10e-9) / 2e-9))
    ring = np.where(time < 10e-9, 0.0, 0.003 * np.exp(-(time - 30e-9) ** 2 / 8e-18))
    values = 0.36 + sign * (swing + ring)
    assert post.overshoot(time, values, 10e-9, 190e-9) == pytest.approx(0.003, rel=0.05)


def test_no_overshoot_on_a_plain_settling():
    time = np.arange(0, 200e-9, 0.05e-9)
    values = 0.36 - 0.11 * np.exp(-np.maximum(time - 10e-9, 0) / 2e-9)
    assert post.overshoot(time, values, 10e-9, 190e-9) == pytest.approx(0, abs=1e-6)


def test_excursion_from_the_value_before_an_event():
    time = np.arange(0, 200e-9, 0.05e-9)
    values = 0.36 - 0.006 * np.exp(-((time - 30e-9) / 5e-9) ** 2) + 0.002 * (time > 150e-9)
    assert post.excursion(time, values, 20e-9) == pytest.approx(0.006, rel=0.01)


def test_overshoot_of_a_run_too_short_fails():
    time = np.arange(0, 20e-9, 1e-9)
    with pytest.raises(MeasureError):
        post.overshoot(time, np.zeros(time.shape), 15e-9, 150e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_code_crossing_passes_over_a_false_code_of_a_carry(rising):
    from rotac.codes import Interval
    NS = 1e-9
    if rising:
        shown = [Interval(0, 10 * NS, 31), Interval(10 * NS, 11 * NS, 63), Interval(11 * NS, 50 * NS, 32), Interval(50 * NS, 90 * NS, 33)]
    else:
        shown = [Interval(0, 10 * NS, 34), Interval(10 * NS, 11 * NS, 32), Interval(11 * NS, 50 * NS, 33), Interval(50 * NS, 90 * NS, 32)]
    assert post.code_crossing(shown, 0, 90 * NS, 33, rising) == pytest.approx(50 * NS)


def test_code_crossing_of_a_sweep_that_starts_past_it_fails():
    from rotac.codes import Interval
    with pytest.raises(MeasureError):
        post.code_crossing([Interval(0, 1e-7, 40)], 0, 1e-7, 33, True)
