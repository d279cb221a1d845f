* tuneloop: the gm tuning loop, broken between the erramp output and the tail gates
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n code=16 codea={code} codeb={code} tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0 block=1
* No DC current flows through the tail low-pass, and ngspice's default tolerances let an operating
* point stop with its two ends millivolts apart; these hold them within microvolts.
.options reltol=1e-4 vntol=1e-8
.include board.inc
.include ../cells/ipcore.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0
+ vgo vg cmbp cmbp cmlp cmlp cmrep cmrep ipcore

* PORTS OF THE BREAK
* In series from the erramp output to the tail gates at 1 Ohm, and from the erramp output to ground
* behind a DC block, so that the loop stays closed for the operating point
vport1 vg vgo dc 0 ac 1 portnum 1 z0 1
cblock vgo shunt {block}
vport2 shunt 0 dc 0 ac 1 portnum 2 z0 1meg
.end
