.subckt erramp op on tp tn vg nbias pd vdd vss

* TAILS
xtailo1 sinko vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ four units a tail, 3.7 uA, area for tail matching
xtailo2 sinko vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailo3 sinko vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailo4 sinko vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailt1 sinkt vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ four units a tail, 3.7 uA, area for tail matching
xtailt2 sinkt vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailt3 sinkt vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
xtailt4 sinkt vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58
* The pairs sit at common modes up to 150 mV apart, and any difference in tail current
* scales the target. The cascodes give both tails the same drain voltage to avoid this.
xcaso tailo nbias sinko vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 24, leaves the tail 0.24 V
xcast tailt nbias sinkt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm/ID 24, leaves the tail 0.24 V

* BIAS
xsinkr vps nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA nominal, 1.7 uA at this drain voltage
xsinkc vpc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 uA, may enter triode at slow, harmless
xref vps vps vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 8, density of the tail, vnc and output sources
xstackp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low Vt like the cascodes, |Vth| plus 0.85 V
xsourcet vtail vps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.9 uA
xdiodet vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ tail unit
xsourcen vnc vps vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xstackn vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Vgs 0.94, leaves the mirror 0.34 V

* FOLD SOURCE BIAS
* A quarter of a fold source with four of its resistors in series, so that the sources
* copy this branch at the same drop.
xsinkf vpf nbias vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1.3 uA
xreff vpf vpf degref vdd sky130_fd_pr__pfet_01v8 w=32 l=12 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ quarter of a fold source
xdegref1 vdd degref1 vss sky130_fd_pr__res_high_po w=2.85 l=174.74 $ four fold resistors
xdegref2 degref1 degref2 vss sky130_fd_pr__res_high_po w=2.85 l=174.74
xdegref3 degref2 degref3 vss sky130_fd_pr__res_high_po w=2.85 l=174.74
xdegref4 degref3 degref vss sky130_fd_pr__res_high_po w=2.85 l=174.74
* At the wake the fold sources' gates start at vdd, and the 1.3 uA sink alone would need 10 us to
* bring their 30 pF down. This pfet takes them to within a threshold of vps at once; at rest the two
* nodes are within 20 mV of each other, so it is off.
xkickf vss vps vpf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on only while vpf sits a threshold above vps; short, for a low threshold at the wake: 4 nA at rest at fast, 125 C

* INPUT PAIRS
* Each pair sits in its own isolated p-well with the body on its tail, so that both pairs
* keep the same gm at their different common modes.
xop foldx op tailo tailo sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 16 to 21, area for offset
xon foldy on tailo tailo sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 16 to 21, area for offset
xtp foldy tp tailt tailt sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 16 to 21, area for offset
xtn foldx tn tailt tailt sky130_fd_pr__nfet_01v8_lvt w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ gm/ID 16 to 21, area for offset

* FOLDED CASCODE
xsrcx foldx vpf degx vdd sky130_fd_pr__pfet_01v8 w=128 l=12 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 5.1 uA, gm/ID 13, wide for a low Vsg
xdegx vdd degx vss sky130_fd_pr__res_high_po w=2.85 l=174.74 $ 20k, 0.1 V, area for matching
xsrcy foldy vpf degy vdd sky130_fd_pr__pfet_01v8 w=128 l=12 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 5.1 uA, gm/ID 13, wide for a low Vsg
xdegy vdd degy vss sky130_fd_pr__res_high_po w=2.85 l=174.74 $ 20k, 0.1 V, area for matching
xpcasx mirror vpc foldx vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 uA, low Vt leaves the fold sources room
xpcasy first vpc foldy vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.5 uA, low Vt leaves the fold sources room
xncasx mirror vnc lowx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA, gm/ID 18
xncasy first vnc lowy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uA, gm/ID 18
xmirx lowx mirror degmx vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12, long for matching
xdegmx degmx vss vss sky130_fd_pr__res_high_po w=1.41 l=307.69 $ 71k, 0.1 V
xmiry lowy mirror degmy vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12, long for matching
xdegmy degmy vss vss sky130_fd_pr__res_high_po w=1.41 l=307.69 $ 71k, 0.1 V

* OUTPUT STAGE
xdrive vg first vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the width so the first stage, near its top at slow, -40 C, still pulls Vg down at power-up
xsource vg vps vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4.9 uA, sets the rising slew into 10 pF

* VG CURRENT LIMIT
* A copy of one OTA tail unit senses Vg. Once its current passes the 8 uA sink, about
* 3.2 times the nominal unit current, the excess pulls Vg down. This keeps the loop out
* of the state where Vg sits at VDD, the OTAs' outputs collapse and V(op, on) falls
* below V_T, which the loop would otherwise read as too little gm.
xlsense lsense vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ same unit as an OTA tail
xldiode lsense lsense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of the sensed current
xlmirror lexcess lsense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
xlsink lexcess nbias vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 8 uA threshold, four bias units
xlpull lexcess lexcess vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the excess only
xlclamp vg lexcess vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the excess, off at balance
* At a start with Vg high, the fold-source gates are coupled up through Cgs while their resistors
* charge, and the 1.3 uA sink alone needs about 20 us to bring them down. The excess pulls them too.
xlkick vpf lexcess vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at balance like the clamp

* COMPENSATION
xnull first zero vss sky130_fd_pr__res_high_po w=0.69 l=65 $ 31 kOhm, zero below the output pole for 62 deg at fast, -40 C
xcc1 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 8.5 pF in five plates, unity gain near 0.5 MHz
xcc2 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc3 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc4 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc5 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* POWER-DOWN
* nbias is already at vss. Every pfet gate goes to vdd, every nfet bias gate to vss, and every node
* of the first stage to vss: left to leakage, the tails, the fold nodes, the mirror and the first
* stage's output rise to within 0.2 V of vdd at fast, 125 C, and the wake then starts with the
* output device full on and the pairs' gates kicked below vss. The fold nodes go to vss rather than
* to their working side, because the replica's outputs can sit high in power-down (0.62 V at tt,
* 27 C) and a pair would then carry 12.6 uA from a fold node held at vdd. Vg itself is held
* outside, with the IP's other nodes.
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, l=0.5 against hot leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffps vps pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail, output and cascode sources off
xoffpc vpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet cascodes off
xoffpf vpf pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold sources off
xofft vtail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tails off
xoffnc vnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nfet cascodes off
xholdto tailo pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pairs' sources and wells; minimum size, as every hold carries leakage alone
xholdtt tailt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdso sinko pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail drains
xholdst sinkt pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdm mirror pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror gates
xholdlx lowx pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror drains
xholdly lowy pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdf first pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output device off, so Vg rises at the wake
xholdfx foldx pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fold nodes, so no pair conducts
xholdfy foldy pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
