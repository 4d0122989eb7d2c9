"""ROTAC trim search"""

CODES = range(16)


def search(run, codes=CODES, report=print):
    """Step the trim code up from the shortest delay and keep the first clean code plus one.

    run(code) returns a result with .clean, .halted, .false_ns and .missing. Returns (kept code or None, [(code, result)]).
    The first clean code plus one is kept, because a code that only just runs clean at the trim
    condition has no margin once supply and temperature move.
    """
    tried = []
    for code in codes:
        result = run(code)
        tried.append((code, result))
        if result.halted:
            report(f"trim {code}: stopped at a false code of {result.false_ns:.2f} ns")
        else:
            report(f"trim {code}: false code {result.false_ns:.2f} ns, {len(result.missing)} missing, {'clean' if result.clean else 'not clean'}")
        if result.clean:
            return min(code + 1, max(codes)), tried
    return None, tried
