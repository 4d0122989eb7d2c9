"""Errors read from an ngspice run's log"""

from rotac.ngspice import reported_errors

STEP = "doAnalyses: TRAN:  Timestep too small; time = 8.17791e-07, timestep = 2.5e-22: trouble with node \"vref\""
REFUSED = "Error: Couldn't stop ngspice"


def test_a_refused_halt_after_a_halt_gives_way_to_the_step_error():
    lines = ["vdd#branch -0.00057", REFUSED, "No. of Data Rows : 4822", STEP, "run simulation(s) aborted"]
    found = reported_errors(lines, halted=True)
    assert found[0] == STEP
    assert REFUSED not in found


def test_a_refused_halt_alone_after_a_halt_is_no_error():
    assert reported_errors(["No. of Data Rows : 4822", REFUSED], halted=True) == []


def test_a_refused_halt_without_a_halt_is_an_error():
    assert reported_errors([REFUSED], halted=False) == [REFUSED]


def test_the_step_error_comes_first_in_either_order():
    other = "Error: unable to open file models.lib"
    assert reported_errors([other, STEP], halted=False)[0] == STEP
    assert reported_errors([STEP, other], halted=False)[0] == STEP
    assert reported_errors([other, STEP], halted=False) == [STEP, other]


def test_a_clean_log_has_no_error():
    assert reported_errors(["Circuit: ROTAC", "No. of Data Rows : 12"], halted=False) == []
