"""ROTAC trim search"""

import dataclasses
import threading
from concurrent.futures import ThreadPoolExecutor

from rotac.ngspice import Cancelled

CODES = range(16)


@dataclasses.dataclass
class Outcome:
    kept: int  # None where no code runs clean
    first_clean: int
    tried: list  # (code, result) of every code judged, in rising order
    kept_result: object  # the run of the kept code at the trim condition


def search(run, codes=CODES, report=print, workers=1, run_kept=True):
    """Step the trim code up from the shortest delay and keep the first clean code plus one.

    run(code, cancel) returns a result with .clean, .halted, .worst_false_ns and .missing, and may
    raise Cancelled once the threading.Event cancel is set. Codes start in rising order,
    workers at a time, and are judged in that order, so the answer is the serial one.
    The first clean code plus one is kept, because a code that only just runs clean at the
    trim condition has no margin once supply and temperature move. With run_kept, the kept
    code's own run is waited for, so its figures at the trim condition are known.
    """
    codes = list(codes)
    cancels = {code: threading.Event() for code in codes}
    tried = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {code: pool.submit(_guarded, run, code, cancels[code]) for code in codes}
        try:
            for position, code in enumerate(codes):
                result = futures[code].result()
                tried.append((code, result))
                report(describe(code, result))
                if result.clean:
                    kept = codes[min(position + 1, len(codes) - 1)]
                    for later in codes[codes.index(kept) + (1 if run_kept else 0):]:
                        if later != code:
                            futures[later].cancel()
                            cancels[later].set()
                    kept_result = result if kept == code else futures[kept].result() if run_kept else None
                    return Outcome(kept, code, tried, kept_result)
            return Outcome(None, None, tried, None)
        finally:
            for event in cancels.values():
                event.set()


def describe(code, result):
    """One line on a code's run."""
    if result.halted:
        return f"trim {code}: stopped at a false code of {result.worst_false_ns:.2f} ns"
    return (f"trim {code}: false code {result.worst_false_ns:.2f} ns, {len(result.missing)} missing, "
            f"{'clean' if result.clean else 'not clean'}")


def _guarded(run, code, cancel):
    if cancel.is_set():
        raise Cancelled(f"trim {code} was not needed")
    return run(code, cancel)
