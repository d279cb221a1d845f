.subckt bias nbias nbg vcm vg vbn vbp pd vdd vss

* REFERENCE
xref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the IBIAS pin

* PFET CASCODE GATE
xsinkp vbp nbg vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA
xstackp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one |Vth| plus about 0.3 V below vdd

* NFET CASCODE GATE
* vbn is built up from a copy of the OTA tail node, so the input pair keeps its window as thresholds
* fall and the loop raises the current. Every current here is an OTA tail unit on vg. The regular-Vt
* diode sits above the lvt cascode by the difference of thresholds and gives the fixed part of the step.
xfollow mirror vcm level level sky130_fd_pr__nfet_01v8_lvt w=20.16 l=5.6 ad=5.846 as=5.846 pd=40.9 ps=40.9 $ pair length, own p-well, a sixth of the pair density
xsink1 level vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one OTA tail unit for the follower
xsink2 level vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one OTA tail unit for the diode branch
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, carries the follower's unit
xsourcen vbn mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit into the diode branch
xdrop shift level vss sky130_fd_pr__res_high_po w=0.35 l=15 $ 15.9 kOhm, tracks the pair's Vdsat in strong inversion
xdiode vbn vbn shift vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.35 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ cascode length, narrower to lift the fixed part of the step, regular Vt

* POWER-DOWN
* The IBIAS current keeps flowing into the reference diode, so the pin stays at its working
* voltage, within its compliance, whether the chip's source is on or off. Every mirror in the IP
* takes its gate from nbg, which the pass device opens and the clamp takes to vss.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, l=0.5 against hot leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pass is a transmission gate: during power-up its pfet, whose gate is the PD pin itself,
* conducts while VDD is still too low for the nfet, so the mirrors start as early as they did
* without it. Only gates lie behind it, so no DC current flows through it.
xpassn nbias pdb nbg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on once VDD passes nbias by a threshold
xpassp nbg pd nbias nbias sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt: nbias alone, 0.8 V at slow, -40 C, turns it on from the first moment; own n-well on nbias
xoffg nbg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors off
xoffp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet cascode gates to vdd
xoffm mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower mirror to vdd
xoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet cascode gates to vss

.ends
