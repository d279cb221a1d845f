* startup: Vg settling from power-up, from Vg at VDD, after a trim code step while running, and at
* the wake with the bias source left on and turned off, after a brief power-down and from the
* power-down operating point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=5u code=16 codea={abs(code - 1)} codeb={code} tcode=22u qmode=0 fmode=0 pdmode=0 acmag=0 vgstart=0
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

* vitaltrack.startup sets each start's supply, pins and bias with alter, and vgstart with alterparam
* and a reset, since the .ic line takes no alter.
xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack
.ic v(xdut.vg)={vgstart*vdd} v(xdut.xip.vgf)={vgstart*vdd}
.end
