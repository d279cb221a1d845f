.subckt fbank bpp bpn lpp lpn fsel vdd vss
* The FSEL bank: at FSEL = 1 a second set of MIM units doubles each node's whole capacitance, so f0
* halves with gm, the loop, the headroom and the trim law as they are, and C2/C1 (so Q) stays.
* Each unit's top plate faces its node and its bottom plate a switch to vss, so the switch works
* at 0 V with its full gate drive, and when it is off the node sees only its junction in series.

* GATE DRIVE
xinvn1 fselb fsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, l=0.5 against hot leakage
xinvp1 fselb fsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 on fselb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the four switch gates, about 80 fF, static
xinvp2 on fselb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* C2 BANK, BP
* No lead resistor: at 1.00 MHz the OTAs' excess phase, which C2's lead cancels at 2.00 MHz, is
* less than half as large, and C2's own lead at the lower frequency covers it.
xc2p1 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33 $ four 2.07 pF units a side: BP's whole 8.3 pF with the drawn core's wiring and the OTAs
xc2p2 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2p3 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2p4 bpp swc2p sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2n1 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2n2 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2n3 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xc2n4 bpn swc2n sky130_fd_pr__cap_mim_m3_1 w=31 l=33
xswc2p swc2p on vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 Ohm at slow, 1.62 V, 125 C: w0 R_on C_b = 0.0025 at 1 MHz
xswc2n swc2n on vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 48 Ohm at slow, 1.62 V, 125 C

* C1 BANK, LP
xc1p lpp swc1p sky130_fd_pr__cap_mim_m3_1 w=31 l=34.8 $ one 2.18 pF unit a side: LP's whole node with the drawn core
xc1n lpn swc1n sky130_fd_pr__cap_mim_m3_1 w=31 l=34.8
xswc1p swc1p on vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 196 Ohm at slow, 1.62 V, 125 C: w0 R_on C_b = 0.0026 at 1 MHz
xswc1n swc1n on vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 196 Ohm at slow, 1.62 V, 125 C

* WIRE LOADS
cw_swc2p swc2p vss 5f $ bottom plates to the switch
cw_swc2n swc2n vss 5f
cw_on on vss 10f $ gate line to the four switches
.ends fbank
