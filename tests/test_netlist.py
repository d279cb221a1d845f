import pytest

from vitaltrack.netlist import devices, uniquified, with_port_wiring, with_subcircuit

CELLS = """.subckt leaf a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 $ unit
xr1 a b 0 sky130_fd_pr__res_high_po w=1 l=2
.ends
.subckt top a b
x1 a b leaf
x2 b a leaf
+
.ends
"""


def test_every_use_gets_its_own_copy_and_only_kept_devices_draw(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert devices(path, "top") == ["x1.xm1", "x1.xr1", "x2.xm1", "x2.xr1"]
    text, name = uniquified(path, "top", ["x2.xm1"])
    assert name == "top"
    lines = text.splitlines()
    assert "x1 a b leaf__x1" in lines and "x2 b a leaf__x2" in lines
    quiet = [line for line in lines if line.endswith("mult=1e12")]
    assert [line.split()[0] for line in quiet] == ["xm1", "xr1", "xr1"]
    kept = lines[lines.index(".subckt leaf__x2 a b") + 1]
    assert kept == "xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1"


EXTRACTED = """* extracted
.subckt core a b vss
X0 a n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
C0 a b 2e-15
C1 a n1 3e-15
C2 n1 n2 4e-15
C3 b
+ vss 5e-15
.ends
.subckt bias c
C9 c 0 1e-15
.ends
"""


def test_port_wiring_keeps_port_caps_and_grounds_inner_ones(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text(".subckt core a b vss\nx1 a b vss half\n.ends\n")
    lines = with_port_wiring(cell, "core", EXTRACTED).splitlines()
    assert lines[0] == ".subckt core a b vss" and lines[1] == "x1 a b vss half"
    assert "C0_wiring a b 2e-15" in lines and "C1_wiring a vss 3e-15" in lines
    assert "C3_wiring b vss 5e-15" in lines
    assert not any(line.startswith("C2") or line.startswith("C9") for line in lines)
    assert lines[-1] == ".ends core"


def test_port_wiring_refuses_other_ports_or_no_extraction(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text(".subckt core a b gnd\nx1 a b gnd half\n.ends\n")
    with pytest.raises(ValueError):
        with_port_wiring(cell, "core", EXTRACTED)
    cell.write_text(".subckt core a b vss\nx1 a b vss half\n.ends\n")
    with pytest.raises(ValueError):
        with_port_wiring(cell, "core", EXTRACTED.replace("core", "other"))


def test_extracted_subcircuit_replaces_the_schematic(tmp_path):
    (tmp_path / "core.spice").write_text(".subckt core a b vss\nx1 a b vss half\n.ends\n")
    top = tmp_path / "top.spice"
    top.write_text(".include core.spice\n.subckt top p q\nxcore p q 0 core\n.ends\n")
    lines = with_subcircuit(top, "core", EXTRACTED).splitlines()
    headers = [line for line in lines if line.lower().startswith(".subckt")]
    assert headers == [".subckt core a b vss", ".subckt top p q"]
    start = lines.index(".subckt core a b vss")
    assert lines[start + 1] == "X0 a n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"
    assert lines[start + 5:start + 7] == ["C3 b vss 5e-15", ".ends core"]
    assert "x1 a b vss half" not in lines and "xcore p q 0 core" in lines
    assert not any(line.startswith(".include") or line.startswith("C9") for line in lines)


def test_extracted_subcircuit_needs_the_schematic_ports_in_order(tmp_path):
    cell = tmp_path / "core.spice"
    cell.write_text(".subckt core b a vss\nx1 a b vss half\n.ends\n")
    with pytest.raises(ValueError, match="ports of core differ"):
        with_subcircuit(cell, "core", EXTRACTED)
    cell.write_text(".subckt core a b vss\nx1 a b vss half\n.ends\n")
    with pytest.raises(ValueError, match="missing"):
        with_subcircuit(cell, "core", EXTRACTED.replace("core", "other"))
