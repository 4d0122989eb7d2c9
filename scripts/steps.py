"""ROTAC step set at one corner and trim code"""

import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.trimmed import print_steps  # noqa: E402
from rotac import converter  # noqa: E402
from rotac.waves import MeasureError  # noqa: E402
from scripts.triangle import prepare  # noqa: E402


def main():
    corner, trim = (sys.argv[1] if len(sys.argv) > 1 else "ss_hot"), int(sys.argv[2]) if len(sys.argv) > 2 else 8
    folder = Path(sys.argv[3] if len(sys.argv) > 3 else f"build/steps/{corner}_trim{trim}").resolve()
    condition = prepare(folder, corner)
    started = clock.monotonic()

    # place the steps by the corner's own transitions
    print(f"triangle period at {corner}, trim {trim}, in {folder}", flush=True)
    period = converter.triangle(condition, folder, trim, early_stop=False)
    print(f"  largest inter-bit delay {period.interbit_ns:.2f} ns, cleanup delay {period.cleanup_ns:.2f} ns, "
          f"missing {period.missing or 'none'} after {clock.monotonic() - started:.0f} s", flush=True)
    levels = converter.step_levels(condition, period.transitions_up, period.transitions_down)

    # run the step set
    steps = converter.steps(condition, folder, trim, levels)
    print_steps(steps)
    print(f"slowest step {max(steps.settle_ns):.1f} ns, {steps.outside} code(s) off the path on the step set, "
          f"the longest {steps.outside_ns:.2f} ns, ahead on the rising step {steps.rising_outside_ns:.2f} ns, "
          f"{steps.unsettled} unsettled, after {clock.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
