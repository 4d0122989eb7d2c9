"""ROTAC trimmed bench"""

import dataclasses
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac import converter  # noqa: E402
from rotac.waves import MeasureError, figure  # noqa: E402
from trim.trim import CODES, search  # noqa: E402

PARAMETERS = ("vref", "ibias", "rsrc", "vinlo", "vinhi", "trimtemp", "trimvdd")
SEARCH_WORKERS = 2
KEPT_WINDOW = 600e-9  # the kept code's run at the trim condition away from the corner: through the carry to 32 and on
BENCH_OPTIONS = "klu"  # the same figures as the default solver for about a quarter less CPU time
# Every run of this bench starts at a 0.1 ns maximum step. At 0.2 ns the period stopped with a time
# step too small at 2.6 us at ff_cold (trim 9), at 1.26 us at ss_cold (trim 8) and at 2.0 us at
# ss_hot (trim 4), the ff search's trim 8 at 3.45 us, and the tt search's trims 3 and 4 at 1.11 and
# 2.01 us. The sign-off counts a bench that printed such a stop as one without figures, even where
# the repeat at a shorter step ran through.
SHORT_STEP = "0.1n"
# The period's later piece stopped with a time step too small at 0.1 ns at ff_cold at 1.70 us
# (trim 5, CI run of 97c3cc3) and in the tt search at 185 ns (trim 3, CI run of 427035f), and the
# ff search's trim 4 at 1.55 us in its first piece and at 2.64 us in its later one (CI run of
# d14e7b3). Each ran through at 0.05 ns, which takes 2.4 times the CPU time of 0.1 ns. These runs
# now keep 0.1 ns with a truncation error tolerance of 3 in place of 7, which shortens the steps
# where a node moves fast. Their eleven decks ran through that way in scratch runs, at about 1.1
# times the CPU time. A 10 GOhm shunt from every node (rshunt) ran the first two stops through but
# stopped the ff search's trim 4 at 1.02 us and the tt search's at 2.82 us.
TIGHT = f"{BENCH_OPTIONS} trtol=3"


def conditions(environment):
    """The corner, and the trim condition: the corner's process at the trim supply and temperature."""
    params = {name: float(environment[f"SIGNOFF_{name.upper()}"]) for name in PARAMETERS}
    corner = converter.Condition(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                 float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), params, BENCH_OPTIONS)
    corner = dataclasses.replace(corner, step=SHORT_STEP)
    trimming = dataclasses.replace(corner, vdd=params["trimvdd"], temp=params["trimtemp"])
    if environment["SIGNOFF_PROCESS"] == "ff":
        trimming = dataclasses.replace(trimming, options=TIGHT)
    if environment["SIGNOFF_PROCESS"] == "ff" and corner.temp < 0:
        corner = dataclasses.replace(corner, later_options=TIGHT)
    if environment["SIGNOFF_PROCESS"] == "tt":
        corner = dataclasses.replace(corner, later_options=TIGHT)
        trimming = dataclasses.replace(trimming, later_options=TIGHT)
    return corner, trimming


def print_triangle(label, result):
    print(f"{label}: largest inter-bit delay {result.interbit_ns:.2f} ns, cleanup delay {result.cleanup_ns:.2f} ns, "
          f"ratio {result.ratio:.2f}, missing {result.missing or 'none'}", flush=True)
    for interval in result.false_codes:
        print(f"  false code {interval.code} at {interval.start * 1e9:.1f} ns for {interval.duration * 1e9:.2f} ns", flush=True)


class Ahead:
    """The corner's period of a code, started while the search still runs the code below it.

    Once a code passes the carry to 32 on D at the trim condition it is most likely the first clean
    code, so the corner's period of the next code starts at once. A code that then fails drops the
    period started for it.
    """

    def __init__(self, corner, folder):
        self.corner, self.folder = corner, folder
        self.pool = ThreadPoolExecutor(max_workers=4)
        self.lock = threading.Lock()
        self.runs = {}

    def start(self, code):
        code = min(code, CODES[-1])
        with self.lock:
            if code in self.runs:
                return self.runs[code][1]
            cancel = threading.Event()
            future = self.pool.submit(converter.triangle, self.corner, self.folder / "corner", code, False, cancel)
            self.runs[code] = (cancel, future)
            return future

    def drop(self, code):
        with self.lock:
            cancel, _ = self.runs.pop(min(code, CODES[-1]), (None, None))
        if cancel is not None:
            cancel.set()

    def take(self, code):
        """The period of the kept code; every other code's period is stopped."""
        future = self.start(code)
        for other in [other for other in list(self.runs) if other != code]:
            self.drop(other)
        return future

    def close(self):
        for code in list(self.runs):
            self.runs[code][0].set()
        self.pool.shutdown(wait=True)


def print_steps(steps):
    for (start, final), took in zip(steps.moves, steps.settle_ns):
        print(f"step {start} -> {final} LSB: {took:.1f} ns", flush=True)


def centre_settling(steps):
    """The settling times of the steps that end at the centre of a code."""
    settled = [took for (_, final), took in zip(steps.moves, steps.settle_ns) if final % 1 == 0.5]
    if not settled:
        raise MeasureError("the step set holds no step to the centre of a code")
    return settled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, trimming = conditions(os.environ)
    same = (trimming.vdd, trimming.temp) == (corner.vdd, corner.temp)

    # search at the trim condition
    # Where the corner is the trim condition, the kept code's period there is the corner's own, so
    # the search runs two codes at a time and keeps that run. Elsewhere it runs one code at a time,
    # and the corner's period of the next code starts as soon as a code passes the carry to 32.
    workers = SEARCH_WORKERS if same else 1
    ahead = None if same else Ahead(corner, folder)

    def run(code, cancel):
        screened = None if same else (lambda: ahead.start(code + 1))
        result = converter.triangle(trimming, folder / "search", code, cancel=cancel, screened=screened)
        if ahead is not None and not result.clean:
            ahead.drop(code + 1)
        return result

    print(f"trim search at {trimming.vdd} V, {trimming.temp} C, {workers} code(s) at a time", flush=True)
    try:
        outcome = search(run, report=lambda line: print(line, flush=True), workers=workers, run_kept=same)
        if outcome.kept is None:
            raise MeasureError("no trim code runs clean on the triangle at the trim condition")
        first = dict(outcome.tried)[outcome.first_clean]
        figure("first_clean_code", outcome.first_clean)
        figure("trim_code", outcome.kept)
        figure("trim_interbit_ns", first.interbit_ns)

        # hold the code at the corner: its period, then the steps placed by its transitions, beside
        # the fast ramp and the kept code's run at the trim condition
        print(f"at the corner, {corner.vdd} V, {corner.temp} C, trim {outcome.kept}", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            ramp = pool.submit(converter.ramp, corner, folder / "ramp", outcome.kept)
            if same:
                kept = result = outcome.kept_result
            else:
                points, _ = converter.triangle_points(trimming)
                kept = pool.submit(converter.triangle, trimming, folder / "kept", outcome.kept, False, None,
                                   converter.truncate(points, converter.SETTLE + KEPT_WINDOW))
                result = ahead.take(outcome.kept).result()
            levels = converter.step_levels(corner, result.transitions_up, result.transitions_down)
            steps = converter.steps(corner, folder / "steps", outcome.kept, levels)
            ramp = ramp.result()
            kept = kept if same else kept.result()
    finally:
        if ahead is not None:
            ahead.close()
    if kept.halted or kept.false_ns > converter.FALSE_LIMIT_NS:
        raise MeasureError(f"the kept code {outcome.kept} shows a false code at the trim condition")
    print(f"trim {outcome.kept} at the trim condition: cleanup delay {kept.cleanup_ns:.2f} ns", flush=True)
    figure("trim_ratio", kept.cleanup_ns / first.interbit_ns)

    report(result, steps, ramp)


def report(result, steps, ramp):
    """Print the corner's figures: its triangle period, the step set and the 1 us ramp."""
    print_triangle("triangle at the corner", result)
    figure("codes_missing", len(result.missing))
    figure("false_code_ns", result.false_ns)
    figure("interbit_ns", result.interbit_ns)
    figure("cleanup_ns", result.cleanup_ns)
    figure("delay_ratio", result.ratio)
    for name, microamps in result.currents.items():
        figure(f"{name}_ua", microamps)

    print_steps(steps)
    figure("step_ns", max(steps.settle_ns))
    figure("centre_step_ns", max(centre_settling(steps)))
    figure("unsettled_steps", steps.unsettled)
    figure("out_of_path_codes", steps.outside)
    figure("step_set_outside_ns", steps.outside_ns)
    figure("rising_step_ahead_ns", steps.rising_outside_ns)
    figure("out_of_path_ns", max(steps.outside_ns, steps.rising_outside_ns))

    figure("ramp_longest_code_ns", ramp.longest_code_ns)
    figure("ramp_false_ns", ramp.false_ns)
    figure("ramp_ahead_ns", ramp.ahead_ns)
    figure("ramp_outside_ns", max(ramp.false_ns, ramp.ahead_ns))
    figure("ramp_codes_missing", len(ramp.missing))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
