from vitaltrack.netlist import devices, uniquified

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
