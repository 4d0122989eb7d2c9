"""ROTAC inertial delay bench post-processing"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac.codes import edges  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

CODES = 16
GLITCH_CODES = (0, 8, 15)
# The constant-ratio budget covers every step between codes 2 and 13.
RATIO_STEPS = range(3, 14)
# Each glitch segment as (input edges, output edges expected), in the order the deck applies them.
SEGMENTS = [(2, 0), (2, 0), (4, 2), (4, 2), (4, 2), (4, 2), (1, 1), (2, 0), (2, 0), (4, 2), (4, 2), (4, 2), (4, 2)]


def transitions(time, values, vdd):
    """Crossings of vdd/2 as (time, rising) pairs."""
    times, states, _ = edges(time, values, vdd / 2)
    return list(zip(times.tolist(), states.tolist()))


def paired_delays(inputs, outputs, name):
    """Delay of each output edge after its input edge, one output edge for each input edge."""
    if len(inputs) != len(outputs):
        raise MeasureError(f"{name}: {len(inputs)} input edges but {len(outputs)} output edges")
    delays = []
    for index, ((moment, rising), (answer, answered)) in enumerate(zip(inputs, outputs)):
        following = inputs[index + 1][0] if index + 1 < len(inputs) else math.inf
        if rising != answered or not moment < answer < following:
            raise MeasureError(f"{name}: output edge {index} does not follow its input edge")
        delays.append(answer - moment)
    return delays


def sweep(folder, code, vdd):
    """Rising and falling delay and the settled supply current of one code."""
    time, columns = read_wrdata(folder / f"sweep{code}.txt", ["v(in)", "v(out)", "idd"])
    inputs = transitions(time, columns["v(in)"], vdd)
    outputs = transitions(time, columns["v(out)"], vdd)
    if [rising for _, rising in inputs] != [True, False, True, False]:
        raise MeasureError(f"code {code}: the input does not rise, fall, rise and fall")
    delays = paired_delays(inputs, outputs, f"code {code}")

    # take the current over the last quarter of each quiet stretch
    currents = []
    for start, stop in ((inputs[2][0], inputs[3][0]), (inputs[3][0], time[-1])):
        window = (time >= start + 0.75 * (stop - start)) & (time < stop)
        if not window.any():
            raise MeasureError(f"code {code}: no samples to take the current from")
        currents.append(float(np.mean(columns["idd"][window])))
    return {"rise": delays[2], "fall": delays[3], "first_rise": delays[0], "idd": max(currents)}


def glitches(folder, code, vdd, regular):
    """Glitches that reached out, and the worst change of the delay after a glitch."""
    time, columns = read_wrdata(folder / f"glitch{code}.txt", ["v(in)", "v(out)"])
    inputs = transitions(time, columns["v(in)"], vdd)
    outputs = transitions(time, columns["v(out)"], vdd)
    if len(inputs) != sum(count for count, _ in SEGMENTS):
        raise MeasureError(f"glitch code {code}: {len(inputs)} input edges, not {sum(c for c, _ in SEGMENTS)}")

    passed, worst_change, start = 0, 0.0, 0
    for number, (count, expected) in enumerate(SEGMENTS):
        group = inputs[start:start + count]
        start += count
        stop = inputs[start][0] if start < len(inputs) else math.inf
        answers = [edge for edge in outputs if group[0][0] <= edge[0] < stop]
        extra = len(answers) - expected
        if extra < 0:
            raise MeasureError(f"glitch code {code}, segment {number}: a genuine edge never reached out")
        passed += math.ceil(extra / 2)
        if expected and extra == 0:
            last_in, last_out = group[-1], answers[-1]
            if last_in[1] != last_out[1]:
                raise MeasureError(f"glitch code {code}, segment {number}: out ends at the wrong level")
            after = last_out[0] - last_in[0]
            reference = regular["rise"] if last_in[1] else regular["fall"]
            worst_change = max(worst_change, abs(after / reference - 1))
    return passed, worst_change


def release(folder, vdd, regular):
    """Output edges while power-down releases, and the first delay after it against the regular one."""
    time, columns = read_wrdata(folder / "release.txt", ["v(in)", "v(out)", "v(pd)"])
    inputs = transitions(time, columns["v(in)"], vdd)
    outputs = transitions(time, columns["v(out)"], vdd)
    released = transitions(time, columns["v(pd)"], vdd)
    if not released or released[-1][1] or not inputs:
        raise MeasureError("release: power-down does not fall before the first input edge")
    early = [edge for edge in outputs if edge[0] < inputs[0][0]]
    delays = paired_delays(inputs, outputs[len(early):], "release")
    return len(early), delays[0] / regular["rise"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # sweep every code
    results = []
    for code in range(CODES):
        result = sweep(folder, code, vdd)
        results.append(result)
        print(f"code {code:2d}: rise {result['rise'] * 1e9:8.3f} ns, fall {result['fall'] * 1e9:8.3f} ns, "
              f"{result['idd'] * 1e6:6.2f} uA", flush=True)
    for code, result in enumerate(results):
        figure(f"rise_ns_{code}", result["rise"] * 1e9)
        figure(f"fall_ns_{code}", result["fall"] * 1e9)
    means = [(result["rise"] + result["fall"]) / 2 for result in results]
    ratios = {code: means[code] / means[code - 1] for code in range(1, CODES)}
    for code, ratio in ratios.items():
        figure(f"ratio_{code}", ratio)
    steps = [ratios[code] for code in RATIO_STEPS]
    figure("ratio_min", min(steps))
    figure("ratio_max", max(steps))
    figure("skew_pct", max(abs(r["rise"] - r["fall"]) / ((r["rise"] + r["fall"]) / 2) for r in results) * 100)
    figure("idd_ua", max(result["idd"] for result in results) * 1e6)

    # glitches at the shortest, middle and longest code
    worst = 0.0
    for code in GLITCH_CODES:
        passed, change = glitches(folder, code, vdd, results[code])
        print(f"code {code}: {passed} glitches passed, next delay moved by {change * 100:.1f} %", flush=True)
        figure(f"glitches_{code}", passed)
        worst = max(worst, change)
    figure("after_glitch_pct", worst * 100)

    # power-down release at code 8
    early, ratio = release(folder, vdd, results[8])
    figure("release_edges", early)
    figure("release_ratio", ratio)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
