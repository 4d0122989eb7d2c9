"""ROTAC simulator settings on the rising half of the triangle"""

import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rotac import converter, ngspice  # noqa: E402
from rotac.waves import MeasureError  # noqa: E402
from scripts.triangle import prepare  # noqa: E402

END = 1.6e-6  # past the instant where the first setting stops
TRIM = 8

# name: (options, maximum step)
SETTINGS = {
    "gear_1e-4_0.5n": ("method=gear reltol=1e-4", "0.5n"),
    "gear_1e-3_0.1n": ("method=gear reltol=1e-3", "0.1n"),
    "loose_1n": ("method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5", "1n"),
    "loose_0.5n": ("method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5", "0.5n"),
    "loose_0.3n": ("method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5", "0.3n"),
    "loose_0.2n": ("method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5", "0.2n"),
}


def attempt(condition, folder, name):
    options, step = SETTINGS[name]
    trial = converter.Condition(condition.header, condition.netlist, condition.vdd, condition.temp, condition.params, options)
    points = converter.truncate(converter.segment_points(trial, 0, 63), END)
    path = converter.deck(trial, folder / name, "rising", TRIM, points, END, converter.DIGITS, step=step)
    started = clock.monotonic()
    try:
        ngspice.transient(path, END)
        outcome = f"ran through {END * 1e6:.2f} us"
    except MeasureError as error:
        outcome = str(error).split("; see")[0]
    return f"{name}: {outcome} in {clock.monotonic() - started:.0f} s"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/settings").resolve()
    condition = prepare(folder)
    print(f"rising half of the 200 kHz triangle at tt, trim {TRIM}, to {END * 1e6:.1f} us, under each setting", flush=True)
    with ThreadPoolExecutor(max_workers=3) as pool:
        for line in pool.map(lambda name: attempt(condition, folder, name), SETTINGS):
            print(line, flush=True)


if __name__ == "__main__":
    main()
