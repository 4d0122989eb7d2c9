"""Datasheet plot arithmetic and its inputs"""

import os
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from rotac.codes import Interval
from rotac.waves import MeasureError
from scripts import plots
from tests.helpers import VDD, code_waves
from benches import slice_trim

CASES = Path(__file__).parent / "cases"
PARAMS = {"vdd": VDD, "vinlo": 0.1, "vinhi": 0.9}
LSB = 0.0125
RATE = LSB / 50e-9  # one LSB every 50 ns, as on the ramp bench
LATENCY = 10e-9


def ramp_file(path, widths, start=200e-9):
    """A ramp bench file whose codes 1 to 62 are the given widths in LSB, shown 10 ns after the input."""
    sequence, moment = [(0.0, 0)], start + LATENCY + 0.5 * LSB / RATE
    for code, width in enumerate(widths, start=1):
        sequence.append((moment, code))
        moment += width * LSB / RATE
    sequence.append((moment, 63))
    end = moment + 300e-9
    time, bits = code_waves(sequence, end)
    source = np.clip(0.1 + (time - start) * RATE, 0.1, 0.9)
    header = "time v(vsource) " + " ".join(f"v(b{bit})" for bit in range(5, -1, -1))
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(time, source, *bits)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def trim_curves(folder, rise, fall):
    for corner, _ in plots.TRIM_CORNERS:
        place = folder / "spec" / "slice_trim" / corner
        place.mkdir(parents=True, exist_ok=True)
        slice_trim.write_curve(place / slice_trim.CURVE, [r * 1e-9 for r in rise], [f * 1e-9 for f in fall])
    return folder


def test_endpoint_inl_of_a_late_transition():
    print("endpoint INL: one transition late by 0.5 LSB")
    inl = plots.endpoint_inl([0.1, 0.2, 0.35, 0.4])
    assert inl == pytest.approx([0, 0, 0.5, 0], abs=1e-9)


def test_endpoint_inl_sign_and_scale():
    print("endpoint INL: early is negative, a scaled line reads the same")
    early = plots.endpoint_inl([0.0, 0.7, 2.0])
    assert early == pytest.approx([0, -0.3, 0], abs=1e-9)
    assert plots.endpoint_inl([0.0, 1.4, 4.0]) == pytest.approx(early, abs=1e-9)


@pytest.mark.parametrize("transitions", [[0.1, 0.2], [0.4, 0.3, 0.1], [0.2, 0.3, 0.2]])
def test_endpoint_inl_refuses_a_line_it_cannot_draw(transitions):
    with pytest.raises(MeasureError):
        plots.endpoint_inl(transitions)


def test_ramp_transitions_and_linearity(tmp_path):
    print("ramp: code 10 wide by 0.4 LSB, code 40 narrow by as much")
    widths = [1.0] * 62
    widths[9], widths[39] = 1.4, 0.6
    result, transitions, inl = plots.ramp_result(ramp_file(tmp_path / "ramp.txt", widths), PARAMS)
    assert result.missing == []
    assert result.dnl_lsb == pytest.approx(0.4, abs=0.01)
    assert result.widths_lsb[9] == pytest.approx(1.4, abs=0.01)
    assert result.widths_lsb[39] == pytest.approx(0.6, abs=0.01)

    # transitions 11 to 40 come 0.4 LSB late against the endpoint line, the others on it
    assert inl[5] == pytest.approx(0, abs=0.01)
    assert inl[10] == pytest.approx(0.4, abs=0.01)
    assert inl[39] == pytest.approx(0.4, abs=0.01)
    assert inl[40] == pytest.approx(0, abs=0.01)

    # the first transition reads half an LSB plus the 10 ns latency, in ideal LSB
    assert transitions[0] == pytest.approx(0.5 + LATENCY * RATE / LSB, abs=0.01)
    assert transitions[-1] - transitions[0] == pytest.approx(62, abs=0.01)


def test_ramp_needs_its_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        plots.ramp_result(tmp_path / "ramp.txt", PARAMS)


def test_ramp_refuses_a_garbled_file():
    with pytest.raises(MeasureError):
        plots.ramp_result(CASES / "wrdata_garbled.txt", PARAMS)


def test_trim_delays_read_every_code(tmp_path):
    print("trim curves: 16 codes read back by edge, fall slower than rise")
    rise = [1.0 * 1.35 ** code for code in range(16)]
    fall = [1.1 * 1.35 ** code for code in range(16)]
    delays = plots.trim_delays(trim_curves(tmp_path, rise, fall), "ss_hot")
    assert delays["rise"] == pytest.approx(rise, rel=1e-5)
    assert delays["fall"] == pytest.approx(fall, rel=1e-5)


def test_trim_delays_refuse_a_missing_corner(tmp_path):
    trim_curves(tmp_path, [1.0] * 16, [1.0] * 16)
    (tmp_path / "spec" / "slice_trim" / "ff_cold" / slice_trim.CURVE).unlink()
    with pytest.raises(MeasureError, match="no trim curve"):
        plots.trim_delays(tmp_path, "ff_cold")


def test_source_points_of_a_deck(tmp_path):
    deck = tmp_path / "steps_trim4.sp"
    deck.write_text("* ROTAC steps_trim4\nvsource vsource 0 pwl(0 0.1 2e-08 0.1 2.1e-08 0.5)\n.end\n")
    points = plots.source_points(deck)
    assert points.tolist() == [[0, 0.1], [2e-08, 0.1], [2.1e-08, 0.5]]


def test_source_points_refuse_a_broken_source(tmp_path):
    with pytest.raises(MeasureError, match="not pairs"):
        plots.source_points(CASES / "plots_steps_garbled.sp")
    deck = tmp_path / "steps_trim4.sp"
    deck.write_text("* ROTAC steps_trim4\nvpd pd_level 0 0\n.end\n")
    with pytest.raises(MeasureError, match="no PWL"):
        plots.source_points(deck)
    with pytest.raises(MeasureError, match="no such file"):
        plots.source_points(tmp_path / "missing.sp")


@pytest.mark.parametrize("listed", [
    ["part_trim4_falling_0.1000", "part_trim4_falling_0.4938", "part_trim4_rising_0.4938", "part_trim4_rising_0.9000"],
    ["part_trim4_rising_0.9000", "part_trim4_rising_0.4938", "part_trim4_falling_0.4938", "part_trim4_falling_0.1000"],
])
def test_quarters_in_the_order_of_a_period(listed):
    print("triangle quarters: up to mid, up to top, down to mid, down to bottom")
    assert plots.quarter_order(listed) == ["part_trim4_rising_0.4938", "part_trim4_rising_0.9000",
                                           "part_trim4_falling_0.4938", "part_trim4_falling_0.1000"]


@pytest.mark.parametrize("listed", [
    ["part_trim4_rising_0.4938", "part_trim4_rising_0.9000", "part_trim4_falling_0.4938"],
    ["part_trim4_rising_0.4938", "part_trim4_rising_0.9000", "part_trim4_rising_0.7000", "part_trim4_falling_0.1000"],
    ["part_trim4_rising_0.4938", "part_trim4_rising_0.9000", "part_trim4_falling_0.4938", "triangle_trim4"],
])
def test_quarters_refuse_an_incomplete_period(listed):
    with pytest.raises(MeasureError):
        plots.quarter_order(listed)


def test_held_codes_drop_the_brief_ones():
    print("held codes: 31, a 0.1 ns false 15, 32, a 0.4 ns false 33, 32")
    shown = [Interval(0, 100e-9, 31), Interval(100e-9, 100.1e-9, 15), Interval(100.1e-9, 150e-9, 32),
             Interval(150e-9, 150.4e-9, 33), Interval(150.4e-9, 200e-9, 32)]
    held, brief = plots.held_codes(shown)
    assert [(interval.code, interval.start, interval.end) for interval in held] == [(31, 0, 100.1e-9), (32, 100.1e-9, 200e-9)]
    assert [interval.code for interval in brief] == [15, 33]


def test_code_trace_marks_brief_codes(tmp_path):
    print("code trace: a 0.3 ns code on the way from 7 to 8 is marked, not drawn")
    time, bits = code_waves([(0.0, 7), (100e-9, 15), (100.3e-9, 8)], 300e-9)
    moments, values, brief, longest = plots.code_trace(time, bits, PARAMS, 50e-9)
    assert values.tolist() == [7, 8, 8]
    assert moments[1] == pytest.approx(50.3e-9, abs=0.05e-9)
    assert brief == pytest.approx([50e-9], abs=0.1e-9)
    assert longest == pytest.approx(0.3e-9, abs=0.06e-9)


@pytest.mark.parametrize("widths", [(0.2e-9, 0.6e-9), (0.6e-9, 0.2e-9)])
def test_code_trace_finds_the_longest_brief_code_in_either_order(widths):
    first, second = widths
    time, bits = code_waves([(0.0, 7), (100e-9, 15), (100e-9 + first, 8), (200e-9, 0), (200e-9 + second, 9)], 300e-9)
    _, values, brief, longest = plots.code_trace(time, bits, PARAMS, 50e-9)
    assert values.tolist() == [7, 8, 9, 9]
    assert brief.size == 2
    assert longest == pytest.approx(0.6e-9, abs=0.06e-9)


def test_held_codes_refuse_a_trace_of_glitches():
    with pytest.raises(MeasureError):
        plots.held_codes([Interval(0, 0.5e-9, 3), Interval(0.5e-9, 0.9e-9, 4)])


def saved(path, codes_shown, errors=""):
    time, bits = code_waves(codes_shown, 400e-9)
    names = ["time", *(f"v(d{bit})" for bit in range(5, -1, -1))]
    np.savez(path, names=np.array(names), table=np.column_stack([time, *bits]), halted=False, errors=errors)


def test_saved_run_takes_the_repeat_that_ran_through(tmp_path):
    print("saved run: the first attempt stopped, the repeat at 0.1 ns ran")
    saved(tmp_path / "steps_trim4.npz", [(0.0, 0), (200e-9, 63)], errors="timestep too small")
    saved(tmp_path / "steps_trim4_step0.1n.npz", [(0.0, 0), (200e-9, 21)])
    os.utime(tmp_path / "steps_trim4.npz", ns=(1_000_000_000, 1_000_000_000))
    time, bits, deck = plots.saved_run(tmp_path, "steps_trim4")
    moments, values, brief, longest = plots.code_trace(time, bits, PARAMS, 150e-9)
    assert values.tolist() == [0, 21, 21]
    assert moments[1] == pytest.approx(50e-9, abs=0.1e-9)
    assert brief.size == 0 and longest == 0
    assert deck.name == "steps_trim4_step0.1n.sp"


def test_saved_run_takes_a_newer_first_attempt_over_an_old_repeat(tmp_path):
    print("saved run: an old repeat beside a newer first attempt that ran through")
    saved(tmp_path / "steps_trim4_step0.1n.npz", [(0.0, 0), (200e-9, 63)])
    saved(tmp_path / "steps_trim4.npz", [(0.0, 0), (200e-9, 21)])
    os.utime(tmp_path / "steps_trim4_step0.1n.npz", ns=(1_000_000_000, 1_000_000_000))
    time, bits, deck = plots.saved_run(tmp_path, "steps_trim4")
    assert plots.code_trace(time, bits, PARAMS, 150e-9)[1].tolist() == [0, 21, 21]
    assert deck.name == "steps_trim4.sp"


def test_saved_run_refuses_a_run_that_stopped(tmp_path):
    saved(tmp_path / "steps_trim4.npz", [(0.0, 0), (200e-9, 63)], errors="timestep too small")
    with pytest.raises(MeasureError, match="ran through"):
        plots.saved_run(tmp_path, "steps_trim4")
    with pytest.raises(MeasureError, match="ran through"):
        plots.saved_run(tmp_path / "nothing", "steps_trim4")


def test_delay_plot_is_drawn_at_its_size(tmp_path):
    print("delay plot: 600 x 400 pixels from three processes' trim curves")
    trim_curves(tmp_path, [1.3 ** code for code in range(16)], [1.2 * 1.3 ** code for code in range(16)])
    plots.plot_delay(tmp_path, tmp_path, "0000000")
    assert matplotlib.image.imread(tmp_path / "delay_trim.png").shape[:2] == (400, 600)


def test_only_draws_the_chosen_plot(tmp_path):
    print("plots --only delay: the trim curve alone, with no other run present")
    trim_curves(tmp_path / "runs", [1.3 ** code for code in range(16)], [1.2 * 1.3 ** code for code in range(16)])
    plots.main(["--only", "delay", "--delay", str(tmp_path / "runs"), "--output", str(tmp_path), "--sources", "0000000"])
    assert [path.name for path in tmp_path.glob("*.png")] == ["delay_trim.png"]


def test_plots_fail_on_a_missing_run(tmp_path):
    print("plots: no runs at all must fail, not skip")
    with pytest.raises(MeasureError):
        plots.main(["--ramp", str(tmp_path / "ramp"), "--delay", str(tmp_path / "delay"), "--triangle",
                    str(tmp_path / "triangle"), "--steps", str(tmp_path / "steps"), "--output", str(tmp_path),
                    "--sources", "0000000"])
