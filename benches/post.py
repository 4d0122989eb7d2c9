"""ROTAC bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac import codes, linearity, timing  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

DIGITS = [f"v(d{bit})" for bit in range(5, -1, -1)]
SPAN = 0.006  # the hysteresis sweep's reach either side of a transition


def parameters():
    return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vinlo", "vinhi")}


def plateaus(time, source, tolerance=1e-4):
    """End times and levels of the flat parts of a source, sampled 5 ns before each change and at the end."""
    moving = np.abs(np.diff(source)) > tolerance
    starts = time[1:][moving & ~np.concatenate([[False], moving[:-1]])]
    ends = [*[moment - 5e-9 for moment in starts], time[-1]]
    return [(moment, float(np.interp(moment, time, source))) for moment in ends]


def staircase(folder, params):
    time, columns = read_wrdata(folder / "staircase.txt", ["v(vsource)", *DIGITS])
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    errors = []
    for moment, volts in plateaus(time, columns["v(vsource)"]):
        ideal = int(codes.ideal_code(volts, params["vinlo"], params["vinhi"]))
        read = codes.code_at(shown, moment)
        print(f"{volts:.5f} V: code {read}, ideal {ideal}", flush=True)
        errors.append(read - ideal)
    if len(errors) != 16:
        raise MeasureError(f"the staircase has {len(errors)} plateaus, not 16")
    figure("code_errors", sum(error != 0 for error in errors))
    figure("max_code_error", max(abs(error) for error in errors))


def ramp(folder, params):
    time, columns = read_wrdata(folder / "ramp.txt", ["v(vsource)", *DIGITS])
    source = columns["v(vsource)"]
    rising = np.nonzero(np.diff(source) > 0)[0]
    if rising.size == 0:
        raise MeasureError("the ramp's source never rises")
    start, stop = time[rising[0]], time[rising[-1] + 1]
    slope = (source[rising[-1] + 1] - source[rising[0]]) / (stop - start)
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    result = linearity.ramp_linearity(shown, start, time[-1], source[rising[0]], slope)
    worst = int(np.argmax(np.abs(result.widths_lsb - 1))) + 1
    print(f"widest error at code {worst}: {result.widths_lsb[worst - 1]:.3f} LSB; missing {result.missing}", flush=True)
    figure("missing_codes", len(result.missing))
    figure("dnl_lsb", result.dnl_lsb)
    figure("inl_lsb", result.inl_lsb)


def hysteresis(folder, params):
    bits = [f"v(xdut.b{bit})" for bit in range(6)]
    tails = [f"v(xdut.xslice{bit}.xcompare.tail)" for bit in range(6)]
    _, columns = read_wrdata(folder / "hysteresis.txt", ["v(vsource)", *bits, *tails])
    source = columns["v(vsource)"]
    lsb = (params["vinhi"] - params["vinlo"]) / 64
    runs = monotonic_runs(source)
    headrooms = []
    for bit in range(6):
        centre = params["vinlo"] + lsb * 2**bit
        trips = []
        for rising in (True, False):
            # the sweep turns SPAN above each transition
            inside = [part for part in runs if (source[part][-1] > source[part][0]) == rising
                      and abs(source[part][-1 if rising else 0] - centre - SPAN) < 1e-4]
            if len(inside) != 1:
                raise MeasureError(f"the sweep passes the transition of bit {bit} {len(inside)} times going {'up' if rising else 'down'}")
            part = inside[0]
            window = np.abs(source[part] - centre) <= SPAN + 1e-9
            times, _, _ = codes.edges(source[part][window], columns[bits[bit]][part][window], params["vdd"] / 2)
            if times.size != 1:
                raise MeasureError(f"bit {bit} crosses {times.size} times going {'up' if rising else 'down'}, not once")
            trips.append(float(times[0]))
            headrooms.append(params["vdd"] - float(np.interp(times[0], *sorted_pair(source[part], columns[tails[bit]][part]))))
        print(f"bit {bit}: trips up {trips[0]:.5f} V, down {trips[1]:.5f} V", flush=True)
        figure("hysteresis_mv", (trips[0] - trips[1]) * 1e3)
        figure(f"hysteresis_bit{bit}_mv", (trips[0] - trips[1]) * 1e3)
    figure("tail_headroom_mv", min(headrooms) * 1e3)


def monotonic_runs(values):
    """Index ranges over which values keep rising or keep falling, each sharing its end with the next."""
    direction = np.sign(np.diff(values))
    turns = [0, *(np.nonzero(direction[1:] != direction[:-1])[0] + 1), len(values) - 1]
    return [slice(start, stop + 1) for start, stop in zip(turns[:-1], turns[1:])]


def power_down(folder, params):
    names = ["v(pd)", "v(vsource)", "idd", *DIGITS]
    time, columns = read_wrdata(folder / "pd.txt", names)
    release = codes.edges(time, columns["v(pd)"], params["vdd"] / 2)[0]
    if release.size != 1:
        raise MeasureError(f"PD changes {release.size} times, not once")
    asserted = (time > release[0] - 200e-9) & (time < release[0] - 5e-9)
    figure("idd_ua", float(np.mean(columns["idd"][asserted])) * 1e6)
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    figure("pd_code", codes.code_at(shown, release[0] - 5e-9))
    expected = int(codes.ideal_code(columns["v(vsource)"][-1], params["vinlo"], params["vinhi"]))
    took, _ = timing.step_response(shown, release[0], time[-1], 0, expected)
    if took is None:
        raise MeasureError(f"the code after release is {shown[-1].code}, not {expected}")
    figure("wake_ns", took * 1e9)


def fast(folder, params):
    time, columns = read_wrdata(folder / "fast.txt", ["v(vsource)", *DIGITS])
    source = columns["v(vsource)"]
    peak = float(time[int(np.argmax(source))])
    shown = codes.intervals(time, [columns[name] for name in DIGITS], params["vdd"])
    settle = float(time[np.nonzero(np.diff(source) > 0)[0][0]])
    result = timing.track(shown, [peak], True, settle, time[-1])
    print(f"missing {result.missing}", flush=True)
    figure("codes_missing", len(result.missing))
    figure("false_code_ns", timing.longest(result.false_codes) * 1e9)


def time_constant(time, values, event, settle=150e-9):
    """Time from event until a node has made 63 % of its settled change."""
    before = float(np.interp(event - 1e-9, time, values))
    after = float(np.interp(event + settle, time, values))
    if abs(after - before) < 1e-4:
        raise MeasureError("the node does not move after the event")
    target = before + (after - before) * (1 - np.exp(-1))
    later = time >= event
    crossings = codes.edges(time[later], values[later], target)[0]
    if crossings.size == 0:
        raise MeasureError("the node never reaches 63 % of its change")
    return float(crossings[0]) - event


def network(folder, params):
    nodes = [f"v(vp{bit})" for bit in range(6)]
    time, columns = read_wrdata(folder / "network.txt", ["v(b5)", "v(vsource)", *nodes])
    switched = codes.edges(time, columns["v(b5)"], params["vdd"] / 2)[0]
    source = columns["v(vsource)"]
    stepped = codes.edges(time, source, 0.5 * (source[0] + source[-1]))[0]
    if switched.size != 1 or stepped.size != 1:
        raise MeasureError("the bench needs one leg switch and one input step")
    taus = [time_constant(time, columns[node], switched[0]) for node in nodes[:5]]
    taus.append(time_constant(time, columns[nodes[5]], stepped[0]))
    for bit, tau in enumerate(taus):
        figure(f"tau_vp{bit}_ns", tau * 1e9)
    mean = float(np.mean(taus))
    figure("tau_max_ns", max(taus) * 1e9)
    figure("tau_spread_pct", max(abs(tau - mean) for tau in taus) / mean * 100)


def sorted_pair(scale, values):
    order = np.argsort(scale)
    return scale[order], values[order]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    {"staircase": staircase, "ramp": ramp, "hysteresis": hysteresis, "pd": power_down, "fast": fast, "network": network}[sys.argv[1]](folder, parameters())


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
