"""Reading simulator output"""

from pathlib import Path

import pytest

from rotac.waves import MeasureError, figure, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    time, columns = read_wrdata(CASES / "wrdata_good.txt", ["v(b)", "v(a)"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(columns["v(a)"]) == [0.0, 0.6, 1.2]
    assert list(columns["v(b)"]) == [1.2, 0.6, 0.0]


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_backwards.txt", "wrdata_short_row.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_good.txt", ["v(c)"])


def test_figure_prints_and_refuses_nan(capsys):
    figure("gain", 2.5)
    assert capsys.readouterr().out == "gain = 2.5\n"
    with pytest.raises(MeasureError):
        figure("gain", float("nan"))
