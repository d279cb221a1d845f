"""Start-up bench sources: a start from power-down holds every rail from t = 0 and releases PD at once."""

import pytest

from vitaltrack import startup
from vitaltrack.startup import ASLEEP_WAKE_AT, RAMP, WAKE_AT, rising, set_sources, starts

VDD = 1.8


class Recorder:
    def __init__(self):
        self.sent = []

    def command(self, text):
        self.sent.append(text)

    def pwl(self, source):
        text = next(line for line in self.sent if line.startswith(f"alter @{source}[pwl]"))
        numbers = [float(word) for word in text.split("[")[-1].strip(" ]").split()]
        return list(zip(numbers[::2], numbers[1::2]))


def same(points, expected):
    return len(points) == len(expected) and all(
        point == pytest.approx(want, rel=1e-6, abs=1e-15) for point, want in zip(points, expected))


def sources(name, code=16):
    start = next(start for start in starts(code) if start.name == name)
    session = Recorder()
    set_sources(session, VDD, start, 0, 0)
    return start, session


def test_rising_from_zero_reaches_its_level_at_the_ramp_end():
    assert rising(False, VDD) == f"[ 0 0 {RAMP:.9g} {VDD:.6g} ]"


def test_rising_when_powered_holds_its_level_from_zero_and_takes_each_change():
    assert rising(True, VDD, [(1e-6, 0, 10e-9)]) == "[ 0 1.8 1e-06 1.8 1.01e-06 0 ]"


def test_every_code_runs_both_wakes_from_power_down_in_both_bias_states():
    for code in (16, 5):
        asleep = [start for start in starts(code) if start.asleep]
        assert sorted(start.bias_off for start in asleep) == [False, True]
        for start in asleep:
            assert start.wake and start.powered and not start.from_vdd
            assert [window[1:] for window in start.windows] == [(ASLEEP_WAKE_AT, ASLEEP_WAKE_AT + 22e-6, code)]
            assert start.stop == ASLEEP_WAKE_AT + 22e-6
    assert set(startup.WAKES) == {start.name for start in starts(16) if start.wake}


def test_start_from_power_down_holds_pd_and_the_supply_from_zero_and_falls_at_its_wake():
    _, session = sources("asleep_bias_on")
    assert same(session.pwl("vvdd"), [(0, VDD)])
    assert same(session.pwl("vpd"), [(0, VDD), (ASLEEP_WAKE_AT, VDD), (ASLEEP_WAKE_AT + 10e-9, 0)])
    assert session.pwl("iibias")[0] == (0, startup.BIAS)


def test_start_from_power_down_with_the_source_off_turns_it_on_at_the_wake():
    _, session = sources("asleep_bias_off")
    assert same(session.pwl("iibias"), [(0, 0), (ASLEEP_WAKE_AT, 0), (ASLEEP_WAKE_AT + 100e-9, startup.BIAS)])


def test_brief_power_down_still_ramps_the_supply_and_wakes_at_10us():
    _, session = sources("wake_bias_off")
    assert same(session.pwl("vvdd"), [(0, 0), (RAMP, VDD)])
    assert same(session.pwl("vpd"), [(0, 0), (RAMP, VDD), (WAKE_AT, VDD), (WAKE_AT + 10e-9, 0)])
    assert same(session.pwl("iibias")[1:], [(WAKE_AT, 0), (WAKE_AT + 100e-9, startup.BIAS)])
