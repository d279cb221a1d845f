import pytest

from vitaltrack.shipped import deck_at_code, figures, without_subcircuit


def test_figures_keep_only_name_number_lines():
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "pm_deg = 7.623350e+01",
             "crossover_hz         =  3.887e+05 at=  1.0e+00", "loop bp", "gain_db = -4", "x = nan"]
    assert figures(lines) == ["pm_deg = 7.623350e+01", "crossover_hz = 3.887e+05", "gain_db = -4"]


def test_deck_gets_the_code_and_absolute_paths(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n.lib models.lib tt\n.param start=1 code=16 codea={code}\n"
                      ".include board.inc\nr1 a 0 1\n.end\n")
    text = deck_at_code(source, 27, ['.include "header.spice"'])
    lines = text.splitlines()
    assert lines[:2] == ["* title", '.include "header.spice"']
    assert ".param start=1 code=27 codea={code}" in lines
    assert f'.include "{tmp_path / "board.inc"}"' in lines
    assert not any(line.startswith(".lib") for line in lines)


def test_deck_without_a_code_is_refused(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("* title\n.param start=1\n.end\n")
    with pytest.raises(ValueError):
        deck_at_code(source, 3, [])


def test_one_subcircuit_is_left_out():
    text = ".subckt core a b\nr1 a b 1\n.ends\n.subckt bias c\nr2 c 0 2\n.ends bias\n"
    assert without_subcircuit(text, "core").split() == ".subckt bias c r2 c 0 2 .ends bias".split()
    assert without_subcircuit(text, "BIAS").split() == ".subckt core a b r1 a b 1 .ends".split()


def test_a_missing_or_open_subcircuit_is_refused():
    with pytest.raises(ValueError):
        without_subcircuit(".subckt bias c\nr2 c 0 2\n.ends\n", "core")
    with pytest.raises(ValueError):
        without_subcircuit(".subckt core a\nr1 a 0 1\n", "core")
