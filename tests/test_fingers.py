"""Joining parallel fingers of an extracted netlist"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from rotac import fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "sg13_" in line:
            fields = dict(item.split("=", 1) for item in line.split()[6:])
            found[line.split()[0]] = (line.split()[1:6], fields)
    return found


def test_fingers_with_swapped_ends_join_and_sum():
    joined, count = fingers.merge(CASE.read_text())
    found = devices(joined)
    print(f"joined into {count}: {sorted(found)}")
    assert count == 4
    terminals, fields = found["X0"]
    assert float(fields["w"]) == pytest.approx(2e-6)
    assert fields["ng"] == "2"
    assert float(fields["as"]) == pytest.approx(0.3e-12)
    assert float(fields["ps"]) == pytest.approx(3.6e-6)
    assert "X1" not in found


def test_other_length_or_finger_width_stays_apart():
    found = devices(fingers.merge(CASE.read_text())[0])
    assert found["X2"][1]["l"] == "0.5u" and found["X2"][1]["ng"] == "1"
    assert float(found["X3"][1]["w"]) == pytest.approx(2e-6)


def test_existing_fingers_count_by_width():
    found = devices(fingers.merge(CASE.read_text())[0])
    terminals, fields = found["X4"]
    assert fields["ng"] == "3"
    assert float(fields["w"]) == pytest.approx(6e-6)
    assert "X5" not in found


def test_other_lines_are_kept_in_place():
    joined = fingers.merge(CASE.read_text())[0]
    assert "X6 bias out vss rppd l=1.4u w=2u b=0" in joined
    assert "C0 out vss 1.5e-15" in joined
    assert joined.index(".subckt") < joined.index("X0") < joined.index(".ends")


def test_garbled_transistor_fails():
    text = CASE.read_text().replace("w=1u l=0.13u pre_layout=0\nX1", "w=1x l=0.13u pre_layout=0\nX1")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_transistor_without_length_fails():
    text = re.sub(r"(X0 .*) l=0.13u", r"\1", CASE.read_text())
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge("* nothing here\n")


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rotac.fingers", str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no such netlist" in run.stderr
