.include ota.spice
.include qsel.spice

.subckt otacore inp inn bpp bpn lpp lpn sp sn op on vcm vg vgf vbn vbp cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep qsel0 qsel1 vdd vss
* The filter OTAs' tails sit on vgf, the low-passed copy of the loop's vg, and only the replica's
* tails load the loop.

* INPUT, OTA1
* Its gm follows the damping's, so the gain at f0 stays near 0 dB in every Q setting.
x1a inp inn bpp bpn bpp cmo_bp cmi_bp vcm vgf vbn vbp vss vbp vdd vss otahalf
x1b inp inn bpp bpn bpn cmo_bp cmi_bp vcm vgf casn_b casp_b dump_b vbp vdd vss otahalf
x1c inp inn bpp bpn bpp cmo_bp cmi_bp vcm vgf casn_c casp_c dump_c vbp vdd vss otahalf
x1d inp inn bpp bpn bpn cmo_bp cmi_bp vcm vgf casn_c casp_c dump_c vbp vdd vss otahalf

* BP TO LP, OTA2
x2 bpp bpn lpp lpn cmo_lp cmi_lp vcm vgf vbn vbp vdd vss ota

* DAMPING, OTA3
* One half at Q = 4, two at Q = 2 and four at Q = 1. Every half stays on BP and only its current
* is steered, so BP keeps its capacitance.
x3a bpn bpp bpp bpn bpp cmo_bp cmi_bp vcm vgf vbn vbp vss vbp vdd vss otahalf
x3b bpn bpp bpp bpn bpn cmo_bp cmi_bp vcm vgf casn_b casp_b dump_b vbp vdd vss otahalf
x3c bpn bpp bpp bpn bpp cmo_bp cmi_bp vcm vgf casn_c casp_c dump_c vbp vdd vss otahalf
x3d bpn bpp bpp bpn bpn cmo_bp cmi_bp vcm vgf casn_c casp_c dump_c vbp vdd vss otahalf

* LP BACK ONTO BP, OTA4
x4 lpn lpp bpp bpn cmo_bp cmi_bp vcm vgf vbn vbp vdd vss ota

* Q SETTING
xq qsel0 qsel1 vbn vbp casn_b casp_b dump_b casn_c casp_c dump_c vdd vss qsel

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
