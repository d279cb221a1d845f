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

.ends
