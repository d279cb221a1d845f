.subckt caparray bpp bpn lpp lpn op on vg vgf fsel vdd vss
* C2 and C1 with the FSEL bank, the replica's load and the tail low-pass. The matched plates sit in
* one common-centroid array ringed by the replica's units and dummies.

* C2, DAMPED INTEGRATOR
* The lead resistor cancels the phase lag of the OTAs at f0, so Q follows the damping's gm alone
* and the Q settings keep their ratios of 2 and 1/2.
xleadp bpp c2p vss sky130_fd_pr__res_high_po w=5.73 l=6.6 $ 450 Ohm, w0 R C2 equals the lift of 1/Q from the excess phase
xleadn bpn c2n vss sky130_fd_pr__res_high_po w=5.73 l=6.6 $ 450 Ohm
xc2p1 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84 $ four 1.69 pF units a side, sized with the drawn core and this array extracted; C2/C1 and the lead resistor centre Q in every setting
xc2p2 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2p3 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2p4 c2p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2n1 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2n2 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2n3 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84
xc2n4 c2n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=26.84

* C1, LOSSLESS INTEGRATOR
xc1p lpp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=25.98 $ one 1.63 pF unit, sized with the drawn core and this array extracted
xc1n lpn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=25.98

* FSEL BANK
* At FSEL = 1 a second set of units doubles BP's and LP's whole capacitance, so f0 halves with gm,
* the loop, the headroom and the trim law as they are, and C2/C1 (so Q) stays. Each unit's top
* plate faces its node and its bottom plate a switch to vss, so the switch works at 0 V with its
* full gate drive, and when it is off the node sees only its junction in series. The C2 bank has
* no lead resistor: at 1.00 MHz the OTAs' excess phase is less than half as large, and C2's own
* lead at the lower frequency covers it.
xinvn1 fselb fsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, l=0.5 against hot leakage
xinvp1 fselb fsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 on_bank fselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the four switch gates, about 80 fF, static
xinvp2 on_bank fselb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbc2p1 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3 $ four 2.09 pF units a side: BP's whole node with the drawn core and array, the off bank's plates to the substrate included
xbc2p2 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2p3 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2p4 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2n1 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2n2 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2n3 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc2n4 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33.3
xbc1p lpp swc1p sky130_fd_pr__cap_mim_m3_1 w=31 l=35.12 $ one 2.20 pF unit a side: LP's whole node with the drawn core and array
xbc1n lpn swc1n sky130_fd_pr__cap_mim_m3_1 w=31 l=35.12
xswc2p swc2p on_bank vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 Ohm at slow, 1.62 V, 125 C: w0 R_on C_b = 0.0025 at 1 MHz
xswc2n swc2n on_bank vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xswc1p swc1p on_bank vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 196 Ohm at slow, 1.62 V, 125 C: w0 R_on C_b = 0.0026 at 1 MHz
xswc1n swc1n on_bank vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* TAIL LOW-PASS
* From the loop's vg to the filter OTAs' tail gates. No DC current flows through it, so vgf equals
* vg at rest; the gates and the plates below set its corner near 87 kHz at tt.
xlpr1 vg vgf_mid vss sky130_fd_pr__res_high_po w=0.69 l=265.33 $ 251 kOhm in two legs; 111 kHz at fast, -40 C with low passives
xlpr2 vgf_mid vgf vss sky130_fd_pr__res_high_po w=0.69 l=265.33
xlpc1 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 5.1 pF in three plates beside 1.5 pF of tail gates
xlpc2 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xlpc3 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends caparray
