* cmfbloop: the common-mode loops of BP, LP and the replica, each broken between its cmfb output and its load gates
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
+ vg vg cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep ipcore

* PORTS OF EACH BREAK
* A port in series from the cmfb output to the load gates, and one from the cmfb output to ground
* behind a DC block, so that every loop stays closed for the operating point. The series ports
* keep 1 Ohm, near the 0 V source that the operating point converges with (1 MOhm there failed
* it at slow, -40 C); the shunt ports' 1 MOhm keeps the impedances read at the outputs well
* conditioned.
vport1 cmi_bp cmo_bp dc 0 ac 1 portnum 1 z0 1
cblock_bp cmo_bp shunt_bp {block}
vport2 shunt_bp 0 dc 0 ac 1 portnum 2 z0 1meg
vport3 cmi_lp cmo_lp dc 0 ac 1 portnum 3 z0 1
cblock_lp cmo_lp shunt_lp {block}
vport4 shunt_lp 0 dc 0 ac 1 portnum 4 z0 1meg
vport5 cmi_rep cmo_rep dc 0 ac 1 portnum 5 z0 1
cblock_rep cmo_rep shunt_rep {block}
vport6 shunt_rep 0 dc 0 ac 1 portnum 6 z0 1meg
.end
