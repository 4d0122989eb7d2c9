"""ROTAC measurement code against its planted bugs"""

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ["rotac", "benches", "trim", "tests", "pytest.ini"]
GUARD = "Guarded by: "


class RunnerError(Exception):
    """A planted bug that can't be judged: it does not apply, names no guard, or its guard crashes."""


def guards(patch):
    """The tests that a planted bug names as its guards, from the lines ahead of its diff."""
    named = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith(("diff ", "--- ")):
            break
        if line.startswith(GUARD):
            named += line[len(GUARD):].split()
    if not named:
        raise RunnerError(f"{Path(patch).name} names no guarding test ('{GUARD}tests/FILE.py::TEST')")
    return named


def run(patch):
    """Apply one planted bug to a copy and run its guarding tests there.

    Returns (caught, guard): caught only where a guard fails on an assertion. A guard that passes
    misses the bug. A guard that fails any other way (an exception, a collection error, a test
    that is not there) raises RunnerError, because it shows nothing about the bug.
    """
    named = guards(patch)
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for name in COPIED:
            source = ROOT / name
            if source.is_dir():
                shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__", "mutations", "test_mutations.py"))
            else:
                shutil.copy(source, copy / name)
        applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(Path(patch).resolve())], cwd=copy,
                                 capture_output=True, text=True)
        if applied.returncode != 0:
            raise RunnerError(f"{Path(patch).name} does not apply: {applied.stdout}{applied.stderr}")

        # run the guards alone, recording how each one ends
        outcomes = copy / "outcomes.json"
        environment = {**os.environ, "ROTAC_OUTCOMES": str(outcomes),
                       "PYTHONPATH": os.pathsep.join([str(ROOT / "scripts"), os.environ.get("PYTHONPATH", "")])}
        tests = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "outcomes", *named],
                               cwd=copy, capture_output=True, text=True, env=environment)
        if tests.returncode not in (0, 1) or not outcomes.is_file():
            raise RunnerError(f"{Path(patch).name}: pytest ended with exit {tests.returncode}\n{tests.stdout[-2000:]}{tests.stderr[-2000:]}")
        found = json.loads(outcomes.read_text())
        failed = []
        for guard in named:
            ran = {node: outcome for node, outcome in found.items() if node == guard or node.startswith(guard + "[")}
            if not ran:
                raise RunnerError(f"{Path(patch).name}: the guard {guard} did not run")
            for node, outcome in ran.items():
                if outcome not in ("passed", "call: AssertionError"):
                    raise RunnerError(f"{Path(patch).name}: the guard {node} failed without an assertion ({outcome})")
            failed += [node for node, outcome in ran.items() if outcome == "call: AssertionError"]
        return bool(failed), failed[0] if failed else ""


def main():
    patches = sorted((ROOT / "tests" / "mutations").glob("*.patch"))
    if not patches:
        raise SystemExit("no planted bugs under tests/mutations")
    missed = []
    for patch in patches:
        try:
            caught, test = run(patch)
        except RunnerError as error:
            raise SystemExit(f"{patch.stem}: {error}") from None
        print(f"{patch.stem}: {'caught by ' + test if caught else 'MISSED'}", flush=True)
        if not caught:
            missed.append(patch.stem)
    print(f"{len(patches) - len(missed)} of {len(patches)} planted bugs caught")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
