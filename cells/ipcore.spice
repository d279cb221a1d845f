.include bias.spice
.include reference.spice
.include otacore.spice
.include erramp.spice
.include buffer.spice
.include vcmbuf.spice
.include caparray.spice
.include pdhold.spice

.subckt ipcore inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd vss
+ vgo vg cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep
* Every feedback loop leaves this cell as a pair of ports (driver, load) and is closed in vitaltrack,
* so a bench can open any one of them for its loop gain.

* BIAS AND REFERENCES
xbias ibias nbg vcmref vgf vbn vbp pd vdd vss bias
xref vref trim0 trim1 trim2 trim3 trim4 pd vcmref sp sn tp tn op on vdd vss reference
xvcm vcmref vcm nbg vdd vss vcmbuf

* FILTER AND REPLICA
xcore inp inn bpp bpn lpp lpn sp sn op on vcmref vg vgf vbn vbp cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep qsel0 qsel1 vdd vss otacore
xerr op on tp tn vgo nbg pd vdd vss erramp
xbuf bpp bpn outp outn nbg vdd vss buffer

* CAPACITORS
* C2 and C1 with the FSEL bank, the replica's load and the tail low-pass to the filter OTAs' tails
xcaps bpp bpn lpp lpn op on vg vgf fsel vdd vss caparray

* POWER-DOWN
* Vg is held at the loop's driver, so a bench that opens the loop still finds it held.
xhold pd vgo bpp bpn outp outn vcm cmo_bp cmo_lp cmo_rep vdd vss pdhold

* WIRE LOADS
* The wires between the leaves, until the macro is drawn
cw_bpp bpp vss 30f $ core to MIM array and buffer
cw_bpn bpn vss 30f
cw_lpp lpp vss 15f
cw_lpn lpn vss 15f
cw_op op vss 15f $ core to rref, erramp and MIM
cw_on on vss 15f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_tp tp vss 10f
cw_tn tn vss 10f
cw_vcmref vcmref vss 20f
cw_vg vg vss 20f
cw_vgf vgf vss 20f $ low-pass to the core
cw_qsel0 qsel0 vss 10f
cw_qsel1 qsel1 vss 10f
cw_fsel fsel vss 10f
cw_pd pd vss 20f $ to five cells
cw_vgo vgo vss 5f
cw_vbn vbn vss 15f
cw_vbp vbp vss 15f
cw_ibias ibias vss 10f
cw_nbg nbg vss 30f $ bias to the mirrors of four cells
cw_cmo_bp cmo_bp vss 5f
cw_cmo_lp cmo_lp vss 5f
cw_cmo_rep cmo_rep vss 5f
cw_outp outp vss 20f $ to the pads
cw_outn outn vss 20f
.ends ipcore
