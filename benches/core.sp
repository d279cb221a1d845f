* core: open-loop DC gain of OTA2 (BP to LP) of the core, in the IP on its board at code 16
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n codea=16 codeb=16 tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0.5
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
* LP has no DC load besides OTA4's gates and C1, so V(LP)/V(BP) near DC is OTA2's open-loop gain
ac lin 1 3 3
let gain = v(xdut.xip.lpp, xdut.xip.lpn)/v(xdut.xip.bpp, xdut.xip.bpn)
let gain_db = db(gain)
print gain_db
.endc
.end
