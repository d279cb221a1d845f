.subckt erramp op on tp tn vg nbias vdd vss

* TAIL AND BIAS SINKS
xtailo sinko vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA, large to match the two tails
xtailt sinkt vtail vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA, large to match the two tails
xsinkr vps nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA
xsinkc vpc nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.05 uA

* TAIL CASCODES
xcaso tailo nbias sinko vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA
xcast tailt nbias sinkt vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 uA

* PFET MIRROR AND CASCODE GATES
xref vps vps vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, density of the fold sources
xstackp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ |Vth| plus about 0.45 V
xsourcen vnc vps vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xsourcet vtail vps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
xdiodet vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference
xstackn vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Vgs 0.85, leaves the mirror 0.3 V

* INPUT PAIRS
* Each pair sits in its own isolated p-well with the body on its tail, so that both pairs
* keep the same gm although the target common mode is up to 150 mV above the replica's.
xop foldx op tailo tailo sky130_fd_pr__nfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 16 at 2 uA, long for matching
xon foldy on tailo tailo sky130_fd_pr__nfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 16 at 2 uA, long for matching
xtp foldy tp tailt tailt sky130_fd_pr__nfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 16 at 2 uA, long for matching
xtn foldx tn tailt tailt sky130_fd_pr__nfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 16 at 2 uA, long for matching

* FOLDED CASCODE
xsrcx foldx vps vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 6.5 uA, gm/ID 8, large for matching
xsrcy foldy vps vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 6.5 uA, gm/ID 8, large for matching
xpcasx mirror vpc foldx vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, gm/ID 16
xpcasy first vpc foldy vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, gm/ID 16
xncasx mirror vnc lowx vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, gm/ID 20
xncasy first vnc lowy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, gm/ID 20
xmirx lowx mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, gm/ID 12, long for matching
xmiry lowy mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA, gm/ID 12, long for matching

* OUTPUT STAGE
xdrive vg first vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, gm/ID 12, gm 60 uS
xsource vg vps vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 6 uA, sets the rising slew

* COMPENSATION
xnull first zero vss sky130_fd_pr__res_high_po w=0.69 l=50 $ 24 kOhm, zero near the output pole
xcc1 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 6.7 pF in four plates
xcc2 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc3 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc4 zero vg sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* WIRE LOADS
cw_tailo tailo vss 4f
cw_tailt tailt vss 4f
cw_sinko sinko vss 2f
cw_sinkt sinkt vss 2f
cw_foldx foldx vss 6f
cw_foldy foldy vss 6f
cw_mirror mirror vss 4f
cw_first first vss 5f
cw_lowx lowx vss 2f
cw_lowy lowy vss 2f
cw_zero zero vss 3f
cw_vps vps vss 8f
cw_vpc vpc vss 3f
cw_vnc vnc vss 3f
cw_vtail vtail vss 6f
.ends
