"""Delay bench post-processing on written waveforms"""

import shutil
from pathlib import Path

import numpy as np
import pytest

import benches.delay_post as post
from rotac.waves import MeasureError

VDD = 1.2
CASES = Path(__file__).parent / "cases"


def write(path, time, columns):
    names = list(columns)
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in [moment, *(columns[name][k] for name in names)])
              for k, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def levels(time, changes, start=0):
    """A logic wave with 20 ps edges at the given (time, level) changes."""
    knots, level = [(0.0, start)], start
    for moment, new in changes:
        knots += [(moment - 10e-12, level), (moment + 10e-12, new)]
        level = new
    knots.append((time[-1], level))
    moments, values = zip(*knots)
    return VDD * np.interp(time, moments, values)


def delayed(changes, rise, fall):
    return [(moment + (rise if new else fall), new) for moment, new in changes]


def sweep_file(folder, code, rise, fall, idd=10e-6):
    spacing = 3 * max(rise, fall)
    time = np.arange(0, 5 * spacing, spacing / 2000)
    changes = [(spacing, 1), (2 * spacing, 0), (3 * spacing, 1), (4 * spacing, 0)]
    columns = {"v(in)": levels(time, changes), "v(out)": levels(time, delayed(changes, rise, fall)),
               "idd": np.full(time.size, idd)}
    write(folder / f"sweep{code}.txt", time, columns)


def glitch_changes(delay, passing=False):
    """The deck's glitch segments; with passing, the first after-edge glitch reaches out."""
    inputs, outputs, moment = [], [], 2.0

    def add(steps, answers):
        inputs.extend(steps)
        outputs.extend(answers)

    for width in (0.5, 0.9):
        add([(moment, 1), (moment + width, 0)], [])
        moment += width + 3
    for offset in (1.0, 1.1):
        for width in (0.5, 0.9):
            start = moment
            steps = [(start, 1), (start + offset, 0), (start + offset + width, 1), (start + offset + width + 3, 0)]
            answers = [(start + 1, 1), (start + offset + width + 4, 0)]
            if passing and offset == 1.0 and width == 0.5:
                answers = [(start + 1, 1), (start + offset + 0.1, 0), (start + offset + width + 0.1, 1),
                           (start + offset + width + 4, 0)]
            add(steps, answers)
            moment = start + offset + width + 6
    add([(moment, 1)], [(moment + 1, 1)])
    moment += 3
    for width in (0.5, 0.9):
        add([(moment, 0), (moment + width, 1)], [])
        moment += width + 3
    for offset in (1.0, 1.1):
        for width in (0.5, 0.9):
            start = moment
            steps = [(start, 0), (start + offset, 1), (start + offset + width, 0), (start + offset + width + 3, 1)]
            add(steps, [(start + 1, 0), (start + offset + width + 4, 1)])
            moment = start + offset + width + 6
    scale = lambda pairs: [(10e-9 + at * delay, level) for at, level in pairs]  # noqa: E731
    return scale(inputs), scale(outputs), 10e-9 + (moment + 1) * delay


def glitch_file(folder, code, delay, passing=False, stretch=1.0):
    inputs, outputs, end = glitch_changes(delay, passing)
    outputs[-1] = (inputs[-1][0] + stretch * delay, outputs[-1][1])
    time = np.arange(0, end, delay / 100)
    write(folder / f"glitch{code}.txt", time, {"v(in)": levels(time, inputs), "v(out)": levels(time, outputs)})


def release_file(folder, rise):
    time = np.arange(0, 400e-9, 0.05e-9)
    changes = [(250e-9, 1), (300e-9, 0)]
    columns = {"v(in)": levels(time, changes), "v(out)": levels(time, delayed(changes, rise, rise)),
               "v(pd)": levels(time, [(21e-9, 0)], start=1)}
    write(folder / "release.txt", time, columns)


def run_folder(folder, ratio=1.37, skew=0.0, passing=False):
    for code in range(16):
        delay = 1e-9 * ratio**code
        sweep_file(folder, code, delay * (1 + skew / 2), delay * (1 - skew / 2))
    for code in (0, 8, 15):
        glitch_file(folder, code, 1e-9 * ratio**code, passing=passing and code == 8)
    release_file(folder, 1e-9 * ratio**8)


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_constant_ratio_delay(bench, capsys):
    run_folder(bench)
    post.main()
    values = figures(capsys.readouterr().out)
    assert values["rise_ns_8"] == pytest.approx(1.37**8, rel=1e-3)
    assert values["ratio_min"] == pytest.approx(1.37, rel=1e-3)
    assert values["ratio_max"] == pytest.approx(1.37, rel=1e-3)
    assert values["skew_pct"] == pytest.approx(0, abs=0.1)
    assert values["idd_ua"] == pytest.approx(10, rel=1e-3)
    assert values["glitches_0"] == values["glitches_8"] == values["glitches_15"] == 0
    assert values["after_glitch_pct"] == pytest.approx(0, abs=0.5)
    assert values["release_edges"] == 0
    assert values["release_ratio"] == pytest.approx(1, rel=5e-3)


def test_skew_between_rise_and_fall(bench, capsys):
    run_folder(bench, skew=0.1)
    post.main()
    values = figures(capsys.readouterr().out)
    assert values["skew_pct"] == pytest.approx(10, rel=1e-3)
    assert values["rise_ns_3"] > values["fall_ns_3"]


def test_ratio_picks_both_worst_steps(bench, capsys):
    run_folder(bench)
    sweep_file(bench, 5, 1.6e-9 * 1.37**5, 1.6e-9 * 1.37**5)
    post.main()
    values = figures(capsys.readouterr().out)
    assert values["ratio_max"] == pytest.approx(1.6 * 1.37, rel=1e-3)
    assert values["ratio_min"] == pytest.approx(1.37 / 1.6, rel=1e-3)


def test_a_passing_glitch_is_counted(bench, capsys):
    run_folder(bench, passing=True)
    post.main()
    values = figures(capsys.readouterr().out)
    assert values["glitches_8"] == 1
    assert values["glitches_0"] == 0


def test_a_longer_delay_after_a_glitch(bench, capsys):
    run_folder(bench)
    glitch_file(bench, 15, 1e-9 * 1.37**15, stretch=1.2)
    post.main()
    values = figures(capsys.readouterr().out)
    assert values["after_glitch_pct"] == pytest.approx(20, rel=0.02)


def test_missing_output_edge_fails(bench):
    run_folder(bench)
    time = np.arange(0, 200e-9, 0.01e-9)
    changes = [(40e-9, 1), (80e-9, 0), (120e-9, 1), (160e-9, 0)]
    write(bench / "sweep4.txt", time, {"v(in)": levels(time, changes), "v(out)": levels(time, []),
                                       "idd": np.zeros(time.size)})
    with pytest.raises(MeasureError):
        post.main()


def test_missing_file_fails(bench):
    run_folder(bench)
    (bench / "glitch15.txt").unlink()
    with pytest.raises(MeasureError):
        post.main()


def test_garbled_file_fails(bench):
    run_folder(bench)
    shutil.copy(CASES / "delay_garbled.txt", bench / "sweep2.txt")
    with pytest.raises(MeasureError):
        post.main()
