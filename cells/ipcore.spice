.include bias.spice
.include refnet.spice
.include otacore.spice
.include rref.spice
.include erramp.spice
.include buffer.spice
.include vcmbuf.spice
.include vglp.spice
.include fbank.spice
.include pdhold.spice

.subckt ipcore inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd vss
+ vgo vg cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep
* Every feedback loop leaves this cell as a pair of ports (driver, load) and is closed in vitaltrack,
* so a bench can open any one of them for its loop gain.

* BIAS AND REFERENCES
xbias ibias nbg vcmref vgf vbn vbp pd vdd vss bias
xref vref trim0 trim1 trim2 trim3 trim4 pd vcmref sp sn tp tn vdd vss refnet
xvcm vcmref vcm nbg vdd vss vcmbuf

* FILTER AND REPLICA
xcore inp inn bpp bpn lpp lpn sp sn op on vcmref vg vgf vbn vbp cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep qsel0 qsel1 vdd vss otacore
xlp vg vgf vss vglp
xrref op on vss rref
xerr op on tp tn vgo nbg pd vdd vss erramp
xbuf bpp bpn outp outn nbg vdd vss buffer

* C2, DAMPED INTEGRATOR
* The lead resistor cancels the phase lag of the OTAs at f0, so Q follows the damping's gm alone
* and the Q settings keep their ratios of 2 and 1/2.
xleadp bpp c2p vss sky130_fd_pr__res_high_po w=5.73 l=6.6 $ 450 Ohm, w0 R C2 equals the lift of 1/Q from the excess phase
xleadn bpn c2n vss sky130_fd_pr__res_high_po w=5.73 l=6.6 $ 450 Ohm
xc2p1 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05 $ four 1.76 pF units a side, 8.1 pF with the drawn core's wiring and the OTAs; C2/C1 and the lead resistor centre Q in every setting
xc2p2 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2p3 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2p4 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2n1 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2n2 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2n3 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05
xc2n4 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=28.05

* C1, LOSSLESS INTEGRATOR
xc1p lpp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=27.15 $ one 1.70 pF unit, 2.15 pF with the drawn core's wiring and the OTAs
xc1n lpn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=27.15

* REPLICA LOAD
* One unit a side for each replica OTA, so that the replica's common-mode loop sees the load of OTA2's.
xcrp1 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp2 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp3 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp4 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp5 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrp6 op vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn1 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn2 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn3 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn4 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn5 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcrn6 on vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* FSEL BANK
* At FSEL = 1 it doubles BP's and LP's whole capacitance: f0 halves and Q stays.
xbank bpp bpn lpp lpn fsel vdd vss fbank

* POWER-DOWN
* Vg is held at the loop's driver, so a bench that opens the loop still finds it held.
xhold pd vgo bpp bpn outp outn vcm cmo_bp cmo_lp cmo_rep vdd vss pdhold

* WIRE LOADS
cw_bpp bpp vss 30f $ core to MIM array and buffer
cw_bpn bpn vss 30f
cw_c2p c2p vss 10f $ lead resistor to the C2 plates
cw_c2n c2n vss 10f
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
