.include otahalf.spice

.subckt ota inp inn outp outn cmo cmi vcm vg vbn vbp vdd vss

* Two halves, drawn mirrored about the core's centre so that the OTA's centroid falls on it.
* They share only the ports, and each senses one output for the common-mode loop.
xa inp inn outp outn outp cmo cmi vcm vg vbn vbp vss vbp vdd vss otahalf
xb inp inn outp outn outn cmo cmi vcm vg vbn vbp vss vbp vdd vss otahalf
.ends
