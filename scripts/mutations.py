"""ROTAC measurement code against its planted bugs"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPIED = ["rotac", "benches", "trim", "tests", "pytest.ini"]


def run(patch):
    """Apply one planted bug to a copy and run the tests there. Returns (caught, first failing test)."""
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder)
        for name in COPIED:
            source = ROOT / name
            if source.is_dir():
                shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__", "mutations", "test_mutations.py"))
            else:
                shutil.copy(source, copy / name)
        applied = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
        if applied.returncode != 0:
            raise SystemExit(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}")
        tests = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"], cwd=copy,
                               capture_output=True, text=True)
        failed = [line.split()[1] for line in tests.stdout.splitlines() if line.startswith("FAILED")]
        return tests.returncode != 0, failed[0] if failed else ""


def main():
    patches = sorted((ROOT / "tests" / "mutations").glob("*.patch"))
    if not patches:
        raise SystemExit("no planted bugs under tests/mutations")
    missed = []
    for patch in patches:
        caught, test = run(patch)
        print(f"{patch.stem}: {'caught by ' + test if caught else 'MISSED'}", flush=True)
        if not caught:
            missed.append(patch.stem)
    print(f"{len(patches) - len(missed)} of {len(patches)} planted bugs caught")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
