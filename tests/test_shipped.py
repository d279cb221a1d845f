import pytest

from vitaltrack.shipped import deck_at_code, figures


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



def test_schematic_takes_the_place_of_the_extraction(tmp_path, monkeypatch):
    import vitaltrack.shipped as shipped

    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(".subckt core a vss\nx1 a vss half\n.ends\n")
    monkeypatch.setattr(shipped, "ROOT", tmp_path)
    netlist = ".subckt core a vss\nX0 a vss vss vss nfet\nC0 a vss 1e-15\n.ends\n.subckt bias c\nr1 c 0 1\n.ends\n"
    text = shipped.with_schematic(netlist, "core")
    assert "x1 a vss half" in text and "X0 a vss" not in text
    assert "C0_wiring a vss 1e-15" in text and ".subckt bias c" in text
    with pytest.raises(ValueError):
        shipped.with_schematic(netlist, "other")
