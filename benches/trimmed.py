"""ROTAC trimmed bench"""

import dataclasses
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rotac import converter  # noqa: E402
from rotac.waves import MeasureError, figure  # noqa: E402
from trim.trim import search  # noqa: E402

PARAMETERS = ("vref", "ibias", "rsrc", "vinlo", "vinhi", "trimtemp", "trimvdd")


def main():
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    params = {name: float(environment[f"SIGNOFF_{name.upper()}"]) for name in PARAMETERS}
    corner = converter.Condition(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                 float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]), params)
    trimming = dataclasses.replace(corner, vdd=params["trimvdd"], temp=params["trimtemp"])
    print(f"trim search at {trimming.vdd} V, {trimming.temp} C", flush=True)

    # search at the trim condition
    # The search runs the rising half of the triangle, which passes every transition once, and
    # stops each code at its first false code.
    kept, tried = search(lambda code: converter.triangle(trimming, folder / "search", code, halves=1),
                         report=lambda line: print(line, flush=True))
    if kept is None:
        raise MeasureError("no trim code runs clean on the triangle at the trim condition")
    figure("trim_code", kept)
    figure("first_clean_code", tried[-1][0])

    # hold the code at the corner
    print(f"triangle at the corner, {corner.vdd} V, {corner.temp} C, trim {kept}", flush=True)
    result = converter.triangle(corner, folder / "corner", kept, early_stop=False)
    figure("codes_missing", len(result.missing))
    figure("false_code_ns", result.false_ns)
    figure("interbit_ns", result.interbit_ns)
    figure("cleanup_ns", result.cleanup_ns)
    figure("delay_ratio", result.ratio)
    figure("idd_ua", result.idd_ua)
    if (trimming.vdd, trimming.temp) == (corner.vdd, corner.temp):
        figure("trim_ratio", result.ratio)
    else:
        figure("trim_ratio", converter.triangle(trimming, folder / "trim", kept, early_stop=False, halves=1).ratio)

    # step set
    print("step set", flush=True)
    levels = converter.step_finals(result.transitions_up, result.transitions_down, params["vinlo"], params["vinhi"])
    steps = converter.steps(corner, folder / "steps", kept, levels)
    for (start, final), took in zip(converter.STEPS, steps.settle_ns):
        print(f"step {start} -> {final} LSB: {took:.1f} ns", flush=True)
    figure("step_ns", max(steps.settle_ns))
    figure("unsettled_steps", steps.unsettled)
    figure("out_of_path_codes", steps.outside)
    figure("out_of_path_ns", steps.outside_ns)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
