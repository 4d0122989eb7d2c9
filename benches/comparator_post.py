"""ROTAC comparator bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac.codes import edges  # noqa: E402
from rotac.waves import MeasureError, figure, read_wrdata  # noqa: E402

# Steps of the second phase, in LSB from the measured centre: (before, after) -> (name, output edge)
DECISIONS = {
    (-1.0, 1.0): ("lsb", True),
    (1.0, -1.0): ("lsb", False),
    (-1.0, 0.25): ("quarter", True),
    (1.0, -0.25): ("quarter", False),
    (-16.0, 1.0): ("overload", True),
    (16.0, -1.0): ("overload", False),
}
OVERLOADS = [(-0.25, -16.0), (1.0, 16.0)]
SLEW = 1e5  # V/s; a source moving faster than this is stepping, not sweeping
IDLE = 10e-9  # averaging window for the supply current before an edge
QUIET = 60e-9  # distance from a decision beyond which the inputs are free of its kick


def parameters():
    return {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vinlo", "vinhi")}


def sweep_trips(time, source, vp, vf, out, vdd):
    """Trip points of the two-rate sweep, extrapolated to zero rate, at the source and at the inputs.

    The sweep runs up and down at a fast rate, then up and down at a slow one. Each of the four
    ramps must move the output once in its own direction; the first such edge is its trip and any
    further edges are counted as chatter. The lag of each trip is taken as proportional to the
    sweep rate at the trip. The input difference at a trip is read from a straight line through
    the quiet parts of the sweep, because each decision kicks both inputs.
    """
    times, states, first = edges(time, out, vdd / 2)
    if first:
        raise MeasureError("the output starts high; the sweep must start below the transition")
    slope = np.gradient(source, time)
    sign = np.sign(np.where(np.abs(slope) > 1.0, slope, 0.0))
    moving = np.nonzero(sign)[0]
    runs = np.split(moving, np.nonzero((np.diff(moving) > 1) | (np.diff(sign[moving]) != 0))[0] + 1)
    if [int(sign[run[0]]) for run in runs] != [1, -1, 1, -1]:
        raise MeasureError(f"the sweep has {len(runs)} ramps, not up, down, up, down")
    bounds = [time[run[0]] for run in runs] + [time[-1] + 1.0]
    found, chatter = [], 0
    for number, run in enumerate(runs):
        rising = sign[run[0]] > 0
        inside = [(moment, up) for moment, up in zip(times, states) if bounds[number] <= moment < bounds[number + 1]]
        if not inside or inside[0][1] != rising:
            raise MeasureError(f"ramp {number + 1} of the sweep does not move the output {'up' if rising else 'down'}")
        chatter += len(inside) - 1
        moment = inside[0][0]
        found.append((float(np.interp(moment, time, source)), abs(float(np.interp(moment, time, slope)))))
    source_trips = {}
    for direction, fast, slow in (("up", found[0], found[2]), ("down", found[1], found[3])):
        if not fast[1] > 1.5 * slow[1]:
            raise MeasureError(f"the {direction} sweep rates ({fast[1]:.3g}, {slow[1]:.3g} V/s) are not far enough apart")
        source_trips[direction] = slow[0] - (fast[0] - slow[0]) * slow[1] / (fast[1] - slow[1])

    # fit the input difference against the source away from every decision
    quiet = np.all(np.abs(time[:, None] - times[None, :]) > QUIET, axis=1) & (np.abs(slope) > 0)
    if np.count_nonzero(quiet) < 10 or np.ptp(source[quiet]) < 1e-3:
        raise MeasureError("too little quiet sweep to fit the input difference")
    gain, intercept = np.polyfit(source[quiet], (vp - vf)[quiet], 1)
    trips = {direction: (level, gain * level + intercept) for direction, level in source_trips.items()}
    return trips, chatter


def steps(time, source, tolerance=SLEW):
    """Edges of a stepped source: (time at half step, level before, level after)."""
    moving = np.abs(np.gradient(source, time)) > tolerance
    if not moving.any():
        raise MeasureError("the source never steps")
    index = np.nonzero(moving)[0]
    groups = np.split(index, np.nonzero(np.diff(index) > 1)[0] + 1)
    found = []
    for group in groups:
        start, stop = max(group[0] - 1, 0), min(group[-1] + 1, len(time) - 1)
        before, after = float(source[start]), float(source[stop])
        sign = 1.0 if after > before else -1.0
        middle = sign * (before + after) / 2
        found.append((float(np.interp(middle, sign * source[start:stop + 1], time[start:stop + 1])), before, after))
    return found


def decision_delays(time, source, out, vdd, lsb):
    """Delay from each decision step of the source to the output crossing vdd/2, by name and direction.

    A step that the output does not follow before the next step is left out of the result.
    """
    found = steps(time, source)
    centre = found[0][1] + lsb
    levels = [(moment, round((before - centre) / lsb * 4) / 4, round((after - centre) / lsb * 4) / 4)
              for moment, before, after in found]
    times, states, _ = edges(time, out, vdd / 2)
    delays = {}
    for number, (moment, before, after) in enumerate(levels):
        if (before, after) not in DECISIONS:
            continue
        name, rising = DECISIONS[(before, after)]
        end = levels[number + 1][0] if number + 1 < len(levels) else time[-1]
        state = float(np.interp(moment, time, out)) > vdd / 2
        if state == rising:
            raise MeasureError(f"the output already stood {'high' if state else 'low'} at the {name} step at {moment * 1e9:.1f} ns")
        hits = [crossing for crossing, up in zip(times, states) if moment < crossing < end and up == rising]
        if hits:
            delays[(name, rising)] = hits[0] - moment
    if len(levels) != 9 or not delays:
        raise MeasureError(f"the source has {len(levels)} steps, not 9")
    return delays, levels


def kickback(time, levels, vf, current):
    """Largest VF excursion and largest charge into inn over the overload windows."""
    starts = [moment for moment, before, after in levels if (before, after) in OVERLOADS]
    if len(starts) != len(OVERLOADS):
        raise MeasureError(f"found {len(starts)} overload steps, not {len(OVERLOADS)}")
    bounds = [*starts, time[-1] + 2e-9]
    excursion, charge = 0.0, 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        window = (time >= start - 1e-9) & (time < stop - 1e-9)
        if np.count_nonzero(window) < 3:
            raise MeasureError(f"no samples in the window after {start * 1e9:.1f} ns")
        moments, level, flow = time[window], vf[window], current[window]
        excursion = max(excursion, float(np.max(np.abs(level - level[0]))))
        running = np.concatenate([[0.0], np.cumsum(np.diff(moments) * (flow[1:] + flow[:-1]) / 2)])
        charge = max(charge, float(np.max(np.abs(running))))
    return excursion, charge


def idle_current(time, supply, moments):
    """Mean supply current over the window just before each moment."""
    found = []
    for moment in moments:
        window = (time > moment - IDLE) & (time <= moment)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"no samples before {moment * 1e9:.1f} ns")
        moments, flow = time[window], -supply[window]
        charge = np.sum(np.diff(moments) * (flow[1:] + flow[:-1]) / 2)
        found.append(float(charge / (moments[-1] - moments[0])))
    return found


def input_capacitance(folder):
    frequency, columns = read_wrdata(folder / "comparator_cin.txt", ["cin"])
    return float(np.interp(10e6, frequency, columns["cin"]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = parameters()
    vdd, lsb = params["vdd"], (params["vinhi"] - params["vinlo"]) / 64

    # read the sweep
    time, columns = read_wrdata(folder / "comparator_sweep.txt", ["v(vsource)", "v(vp0)", "v(vf0)", "v(out)"])
    trips, chatter = sweep_trips(time, columns["v(vsource)"], columns["v(vp0)"], columns["v(vf0)"], columns["v(out)"], vdd)
    figure("sweep_chatter", chatter)
    print(f"trips at zero rate: up {trips['up'][0]:.6f} V, down {trips['down'][0]:.6f} V", flush=True)
    figure("hysteresis_mv", (trips["up"][0] - trips["down"][0]) * 1e3)
    figure("hysteresis_input_mv", (trips["up"][1] - trips["down"][1]) * 1e3)
    figure("offset_mv", (trips["up"][1] + trips["down"][1]) / 2 * 1e3)

    # read the steps
    names = ["v(vsource)", "v(vf0)", "v(out)", "i(vdut)", "i(vmeter_inn)", "v(xdut.tail)", "v(vdut)"]
    time, columns = read_wrdata(folder / "comparator_steps.txt", names)
    delays, levels = decision_delays(time, columns["v(vsource)"], columns["v(out)"], vdd, lsb)
    for name in ("lsb", "quarter", "overload"):
        for rising in (True, False):
            if (name, rising) in delays:
                figure(f"delay_{name}_{'rise' if rising else 'fall'}_ns", delays[(name, rising)] * 1e9)
        if (name, True) in delays and (name, False) in delays:
            rise, fall = delays[(name, True)], delays[(name, False)]
            figure(f"delay_{name}_ns", max(rise, fall) * 1e9)
            figure(f"skew_{name}_pct", abs(rise - fall) / min(rise, fall) * 100)
    if all(key in delays for key in DECISIONS.values()):
        figure("quarter_ratio", max(delays[("quarter", True)], delays[("quarter", False)])
               / max(delays[("lsb", True)], delays[("lsb", False)]))

    # supply current with the output settled low and high
    first_rise = next(moment for moment, before, after in levels if (before, after) == (-1.0, 1.0))
    first_fall = next(moment for moment, before, after in levels if (before, after) == (1.0, -1.0))
    low, high = idle_current(time, columns["i(vdut)"], [first_rise - 1e-9, first_fall - 1e-9])
    print(f"supply current: {low * 1e6:.2f} uA with out low, {high * 1e6:.2f} uA with out high", flush=True)
    figure("idd_ua", max(low, high) * 1e6)

    figure("tail_headroom_mv", float(np.min(columns["v(vdut)"] - columns["v(xdut.tail)"])) * 1e3)
    excursion, charge = kickback(time, levels, columns["v(vf0)"], columns["i(vmeter_inn)"])
    figure("vf_kick_mv", excursion * 1e3)
    figure("kick_charge_fc", charge * 1e15)
    figure("cin_ff", input_capacitance(folder) * 1e15)

    missing = set(DECISIONS.values()) - set(delays)
    if missing:
        names = ", ".join(f"{name} {'rise' if rising else 'fall'}" for name, rising in sorted(missing))
        raise MeasureError(f"the output did not follow every step: {names}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"comparator: {error}", file=sys.stderr)
        sys.exit(1)
