import math
from pathlib import Path

import pytest

from vitaltrack.ngspice import Session, SimulationError, failed_measures

CASES = Path(__file__).parent / "cases"
HALF_US = 1e-6 * math.log(2) + 0.5e-9  # RC ln 2 after the source's 1 ns ramp


@pytest.fixture(scope="module")
def session():
    return Session()


def figure(lines, name):
    values = [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]
    assert values, f"{name} was not printed"
    return values[-1]


def test_crossing_measure_gives_known_time(session):
    lines = session.command(f"source {CASES / 'measure_crossing.sp'}")
    assert figure(lines, "t_half") == pytest.approx(HALF_US, rel=2e-3)


def test_failed_measure_fails_the_run_by_name(session):
    with pytest.raises(SimulationError, match="measure t_cross failed"):
        session.command(f"source {CASES / 'measure_failing.sp'}")


def test_measure_named_by_the_deck_may_fail(session):
    lines = session.command(f"source {CASES / 'measure_may_fail.sp'}")
    assert figure(lines, "t_half") == pytest.approx(HALF_US, rel=2e-3)


def test_failed_measure_lines_are_read():
    lines = ["Error: measure  t_low  :", "out of interval", "meas tran t_high when v(out)=2 rise=1 failed!",
             "t_half              =  6.936531e-07"]
    assert failed_measures(lines) == ["t_low", "t_high"]


# OPERATING POINT RETRIES

NO_OP = ["Warning: source stepping failed", "Note: Transient op started",
         "Error: Transient op failed, timestep too small",
         "Error: The operating point could not be simulated successfully."]
# the silent fallback: no error word, and an operating point that may sit off the lock
PSEUDO_OP = ["Warning: source stepping failed", "Note: Transient op started",
             "Note: Transient op finished successfully", "No. of Data Rows : 107"]


class ScriptedLibrary:
    """Stands in for libngspice: each analysis prints the next of its scripted outcomes."""

    def __init__(self, session, outcomes):
        self.session, self.outcomes, self.sent = session, list(outcomes), []

    def ngSpice_Command(self, text):
        text = text.decode()
        self.sent.append(text)
        if text.split()[0] in ("op", "sp", "tran", "ac", "source"):
            for line in self.outcomes.pop(0):
                self.session._print(line.encode(), 0, None)


def scripted(outcomes):
    session = Session.__new__(Session)
    session.lines, session.log, session.exited, session.shunt, session.retries = [], None, False, None, []
    session._library = ScriptedLibrary(session, outcomes)
    return session


def test_analysis_without_an_operating_point_runs_again_on_a_shunt():
    session = scripted([NO_OP, ["v(vg) = 5.75e-01"]])
    assert session.command("sp dec 10 1m 1g") == ["v(vg) = 5.75e-01"]
    assert session._library.sent == ["sp dec 10 1m 1g", "option rshunt=1e+15", "sp dec 10 1m 1g"]
    assert session.retries == [("sp dec 10 1m 1g", 1e15)]


def test_second_failure_takes_the_lower_shunt_and_the_third_fails():
    session = scripted([NO_OP, NO_OP, ["ok = 1"]])
    session.command("op")
    assert [shunt for _, shunt in session.retries] == [1e15, 1e14]
    later = scripted([NO_OP, NO_OP, NO_OP])
    with pytest.raises(SimulationError, match="could not be simulated"):
        later.command("tran 50n 22u")
    assert later.shunt == 1e14


def test_later_failure_takes_the_next_shunt():
    session = scripted([NO_OP, ["ok = 1"], NO_OP, ["ok = 2"]])
    session.command("op")
    session.command("ac dec 10 1 10")
    assert [shunt for _, shunt in session.retries] == [1e15, 1e14]


def test_other_errors_and_other_commands_are_not_run_again():
    session = scripted([["Error: singular matrix"]])
    with pytest.raises(SimulationError, match="singular matrix"):
        session.command("op")
    assert session.retries == [] and session._library.sent == ["op"]
    quiet = scripted([])
    quiet._library.ngSpice_Command = lambda text: quiet._print(NO_OP[-1].encode(), 0, None)
    with pytest.raises(SimulationError):
        quiet.command("print all")
    assert quiet.retries == []


def test_silent_fallback_to_the_transient_op_runs_again_and_fails_on_the_last_shunt():
    session = scripted([PSEUDO_OP, ["ok = 1"]])
    assert session.command("ac dec 100 1meg 4meg") == ["ok = 1"]
    assert session.retries == [("ac dec 100 1meg 4meg", 1e15)]
    stuck = scripted([PSEUDO_OP, PSEUDO_OP, PSEUDO_OP])
    with pytest.raises(SimulationError, match="fell back to ngspice's transient op"):
        stuck.command("ac dec 100 1meg 4meg")
    assert [shunt for _, shunt in stuck.retries] == [1e15, 1e14]


def test_sourced_deck_that_falls_back_fails_without_a_second_run():
    session = scripted([PSEUDO_OP])
    with pytest.raises(SimulationError, match="fell back"):
        session.command("source /tmp/margins_code16.sp")
    assert session.retries == [] and session._library.sent == ["source /tmp/margins_code16.sp"]
