.include ota.spice

.subckt otacore inp inn bpp bpn lpp lpn sp sn op on vcm vg vbn vbp cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep vdd vss

* FILTER
x1 inp inn bpp bpn cmo_bp cmi_bp vcm vg vbn vbp vdd vss ota $ input
x2 bpp bpn lpp lpn cmo_lp cmi_lp vcm vg vbn vbp vdd vss ota $ BP to LP
x3 bpn bpp bpp bpn cmo_bp cmi_bp vcm vg vbn vbp vdd vss ota $ damping
x4 lpn lpp bpp bpn cmo_bp cmi_bp vcm vg vbn vbp vdd vss ota $ LP back onto BP

* REPLICA
* Six units in parallel into R_ref/6 average their offsets, which dominate the spread of gm
* before trim. Their common-mode loops are tied, as at BP.
x5 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota
x6 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota
x7 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota
x8 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota
x9 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota
x10 sp sn op on cmo_rep cmi_rep vcm vg vbn vbp vdd vss ota

* WIRE LOADS
cw_bpp bpp vss 10f $ three OTAs and C2
cw_bpn bpn vss 10f $ three OTAs and C2
cw_lpp lpp vss 6f $ two OTAs and C1
cw_lpn lpn vss 6f $ two OTAs and C1
cw_op op vss 20f $ six replica units to R_ref
cw_on on vss 20f $ six replica units to R_ref
cw_cmo_bp cmo_bp vss 6f $ three cmfb diodes
cw_cmi_bp cmi_bp vss 6f $ load gates of three OTAs
cw_cmo_lp cmo_lp vss 2f $ one OTA
cw_cmi_lp cmi_lp vss 2f $ one OTA
cw_cmo_rep cmo_rep vss 10f $ six OTAs
cw_cmi_rep cmi_rep vss 10f $ six OTAs
cw_vg vg vss 10f $ every tail across the core
cw_vbn vbn vss 10f $ across the core
cw_vbp vbp vss 10f $ across the core
cw_vcm vcm vss 10f $ every cmfb
.ends
