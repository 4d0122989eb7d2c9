"""Bench post-processing on written waveforms"""

from pathlib import Path

import numpy as np
import pytest

import benches.post as post
from rotac.waves import MeasureError

PARAMS = {"vdd": 1.2, "vinlo": 0.1, "vinhi": 0.9}
LSB = 0.8 / 64
CASES = Path(__file__).parent / "cases"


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


def slice_file(folder, up=0.0021, down=-0.0009, delay=10e-9, durations=(425e-9, 212.5e-9), inverted=False):
    """The slice bench's sweeps across code 32, with B tripping at the transition plus up or down, late by delay."""
    centre = 0.1 + LSB * post.SLICE_CODE
    knots, moment = [(0.0, 0.1), (100e-9, 0.1), (102e-9, centre - post.BELOW), (162e-9, centre - post.BELOW)], 162e-9
    for duration in durations:
        for target in (centre + post.ABOVE, centre - post.BELOW):
            moment += duration
            knots.append((moment, target))
    time = np.arange(0, moment, 0.5e-9)
    source = np.interp(time, *zip(*knots))
    rate = np.abs(np.gradient(source, time))
    state, states = False, []
    for volts, speed in zip(source, rate):
        if not state and volts > centre + up + speed * delay:
            state = True
        elif state and volts < centre + down - speed * delay:
            state = False
        states.append(state != inverted)
    write(folder / "slice.txt", time, {"v(vsource)": source, "v(b)": 1.2 * np.array(states)})


def test_slice_hysteresis_and_trips_at_zero_rate(tmp_path, capsys):
    slice_file(tmp_path)
    post.slice_hysteresis(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "hysteresis_mv") == [pytest.approx(3.0, abs=0.1)]
    assert figures(out, "trip_up_mv") == [pytest.approx(2.1, abs=0.1)]
    assert figures(out, "trip_down_mv") == [pytest.approx(-0.9, abs=0.1)]
    # 10 ns late at 80 uV/ns on either side
    assert figures(out, "slow_hysteresis_mv") == [pytest.approx(4.6, abs=0.1)]


@pytest.mark.parametrize("trips", [(0.0041, 0.0011, 0.0), (-0.0011, -0.0049, 20e-9)])
def test_slice_of_unequal_trips_and_delays(tmp_path, capsys, trips):
    up, down, delay = trips
    slice_file(tmp_path, up=up, down=down, delay=delay)
    post.slice_hysteresis(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "hysteresis_mv") == [pytest.approx((up - down) * 1e3, abs=0.1)]
    assert figures(out, "trip_up_mv") == [pytest.approx(up * 1e3, abs=0.1)]
    assert figures(out, "trip_down_mv") == [pytest.approx(down * 1e3, abs=0.1)]


def test_slice_whose_output_falls_on_the_way_up_fails(tmp_path):
    slice_file(tmp_path, inverted=True)
    with pytest.raises(MeasureError):
        post.slice_hysteresis(tmp_path, PARAMS)


def test_slice_with_no_trip_fails(tmp_path):
    slice_file(tmp_path, up=0.02)
    with pytest.raises(MeasureError):
        post.slice_hysteresis(tmp_path, PARAMS)


def test_slice_swept_at_one_rate_fails(tmp_path):
    slice_file(tmp_path, durations=(425e-9, 425e-9))
    with pytest.raises(MeasureError):
        post.slice_hysteresis(tmp_path, PARAMS)


def test_slice_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.slice_hysteresis(tmp_path, PARAMS)


def test_slice_of_a_garbled_record_fails(tmp_path):
    (tmp_path / "slice.txt").write_text((CASES / "slice_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        post.slice_hysteresis(tmp_path, PARAMS)


# the pd bench's sequence: active to 120 ns, powered down to 1120 ns (input moved to code 2), released,
# powered down again from 1480 to 1620 ns (input moved back to code 21), released to the end
PD_TIMES = [(120e-9, 1120e-9), (1480e-9, 1620e-9)]
PD_INPUTS = [21, 2, 21]


def codes_after(time, release, sequence, end):
    """Codes over time after a release: (code, ns) pairs from the release, the last one held to end."""
    shown, moment = np.zeros(time.shape, int), release
    for code, length in sequence:
        stop = end if length is None else moment + length * 1e-9
        shown[(time >= moment) & (time < stop)] = code
        moment = stop
    return shown


def pd_file(path, releases=(((0, 150.0), (2, None)), ((0, 150.0), (21, None))), idd_off=0.4e-6, idd_early=None,
            settle_ns=(100.0, 100.0), clear_ns=(140.0, 140.0), pd_times=PD_TIMES, held_code=0):
    """A pd bench record: releases lists the codes (code, ns) shown after each release of PD."""
    time = np.arange(0, 1980e-9, 0.2e-9)
    pd = np.zeros(time.shape)
    for rise, fall in pd_times:
        pd[(time >= rise) & (time < fall)] = 1.2
    ends = [pd_times[1][0], time[-1] + 1e-9]
    shown = np.where(time < pd_times[0][0], 21, held_code)
    raw = np.where(time < pd_times[0][0], 21, 0)
    clear = np.where(time < pd_times[0][0], 0.0, 1.2)
    source = np.full(time.shape, 0.1 + (PD_INPUTS[0] + 0.5) * LSB)
    for (rise, fall), end, sequence, settle, cleared, code in zip(pd_times, ends, releases, settle_ns, clear_ns, PD_INPUTS[1:]):
        after = time >= fall
        source[time >= rise + 80e-9] = 0.1 + (code + 0.5) * LSB
        shown = np.where(after & (time < end), codes_after(time, fall, sequence, end), shown)
        raw = np.where(after & (time < end), np.where(time < fall + settle * 1e-9, 63, code), raw)
        raw[(time >= rise) & (time < fall)] = 0
        clear = np.where(after & (time < end), np.where(time < fall + cleared * 1e-9, 1.2, 0.0), clear)
        clear[(time >= rise) & (time < fall)] = 1.2
    idd = np.where(pd > 0, idd_off, 400e-6)
    if idd_early is not None:
        idd[(time > 400e-9) & (time < 800e-9)] = idd_early
    columns = {"v(pd)": pd, "v(vsource)": source, "idd": idd, "iref": np.where(pd > 0, 110e-6, 120e-6),
               "ibias": np.full(time.shape, 10e-6)}
    for bit in range(5, -1, -1):
        columns[f"v(d{bit})"] = 1.2 * ((shown >> bit) & 1)
    for bit in range(5, -1, -1):
        columns[f"v(xdut.b{bit})"] = 1.2 * ((raw >> bit) & 1)
    columns["v(xdut.clear)"] = clear
    write(path, time, columns)


def test_power_down_current_and_wake_up(tmp_path, capsys):
    pd_file(tmp_path / "pd.txt", releases=(((0, 150.0), (2, None)), ((0, 130.0), (21, None))), idd_early=0.7e-6)
    post.power_down(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "idd_ua") == [pytest.approx(0.4, abs=1e-6)] and figures(out, "pd_code") == [0]
    assert figures(out, "idd_change_ua") == [pytest.approx(-0.3, abs=1e-6)]
    assert figures(out, "iref_ua") == [pytest.approx(110, abs=1e-6)] and figures(out, "ibias_ua") == [pytest.approx(10, abs=1e-6)]
    assert figures(out, "wake_ns") == [pytest.approx(150.0, abs=0.3)]
    assert figures(out, "wake_code_error") == [0]
    assert figures(out, "off_path_codes") == [0] and figures(out, "off_path_ns") == [0]
    assert "input at code 2: 0 for 150.00 ns, 2 for" in out and "input at code 21: 0 for 130.00 ns, 21 for" in out


@pytest.mark.parametrize("lengths", [(40.0, 7.5), (7.5, 40.0)])
def test_codes_off_the_path_after_either_release(tmp_path, capsys, lengths):
    first, second = lengths
    pd_file(tmp_path / "pd.txt", releases=(((0, 70.0), (63, first), (2, None)), ((0, 80.0), (63, second), (16, 2.0), (21, None))))
    post.power_down(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "off_path_ns") == [pytest.approx(40.0, abs=0.3)]
    assert figures(out, "off_path_codes") == [3]
    assert figures(out, "wake_ns") == [pytest.approx(80.0 + second + 2.0, abs=0.3) if second > first else pytest.approx(70.0 + first, abs=0.3)]
    assert "63 for 40.00 ns (off the path)" in out and "16 for 2.00 ns (off the path)" in out


def test_a_code_that_returns_to_zero_is_off_the_path(tmp_path, capsys):
    pd_file(tmp_path / "pd.txt", releases=(((0, 100.0), (2, 20.0), (0, 3.0), (2, None)), ((0, 100.0), (21, None))))
    post.power_down(tmp_path, PARAMS)
    out = capsys.readouterr().out
    assert figures(out, "off_path_ns") == [pytest.approx(3.0, abs=0.3)]
    assert figures(out, "wake_ns") == [pytest.approx(100.0, abs=0.3)]


@pytest.mark.parametrize("times", [((100.0, 130.0), (150.0, 140.0)), ((100.0, 70.0), (150.0, 140.0))])
def test_clear_margin_is_the_smaller_of_the_releases(tmp_path, capsys, times):
    settle, clear = times
    pd_file(tmp_path / "pd.txt", settle_ns=settle, clear_ns=clear)
    post.power_down(tmp_path, PARAMS)
    margins = [cleared - settled for settled, cleared in zip(settle, clear)]
    assert figures(capsys.readouterr().out, "clear_margin_ns") == [pytest.approx(min(margins), abs=0.3)]


def test_a_code_shown_in_power_down_is_read(tmp_path, capsys):
    pd_file(tmp_path / "pd.txt", held_code=63)
    post.power_down(tmp_path, PARAMS)
    assert figures(capsys.readouterr().out, "pd_code") == [63]


def test_a_release_that_has_not_settled_fails(tmp_path):
    pd_file(tmp_path / "pd.txt", releases=(((0, 150.0), (63, 200.0), (2, None)), ((0, 150.0), (21, None))))
    with pytest.raises(MeasureError, match="holds only"):
        post.power_down(tmp_path, PARAMS)


def test_a_release_to_the_wrong_code_fails(tmp_path):
    pd_file(tmp_path / "pd.txt", releases=(((0, 150.0), (5, None)), ((0, 150.0), (21, None))))
    with pytest.raises(MeasureError, match="more than one code"):
        post.power_down(tmp_path, PARAMS)


def test_a_power_down_too_short_for_the_current_fails(tmp_path):
    pd_file(tmp_path / "pd.txt", pd_times=[(120e-9, 620e-9), (1480e-9, 1620e-9)])
    with pytest.raises(MeasureError, match="longest power-down"):
        post.power_down(tmp_path, PARAMS)


def test_power_down_without_clear_fails(tmp_path):
    pd_file(tmp_path / "pd.txt", clear_ns=(140.0, 5000.0))
    with pytest.raises(MeasureError, match="clear falls 0 times"):
        post.power_down(tmp_path, PARAMS)


def test_power_down_of_a_garbled_record_fails(tmp_path):
    pd_file(tmp_path / "pd.txt")
    text = (tmp_path / "pd.txt").read_text().splitlines()
    text[700] = text[700].replace("e-", "x-", 1)
    (tmp_path / "pd.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.power_down(tmp_path, PARAMS)


def test_power_down_without_its_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.power_down(tmp_path, PARAMS)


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
