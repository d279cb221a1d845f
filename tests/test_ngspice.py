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
