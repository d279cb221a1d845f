.subckt buffer inp inn outp outn nbias vdd vss

* FOLLOWERS
* Each follower sits in its own isolated p-well with the body on its source, to keep the
* gain near one and the level shift at about 0.45 V.
xfollowp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ gm/ID 22 at 20 uA for bandwidth into 5 pF
xfollown vdd inn outn outn sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ gm/ID 22 at 20 uA for bandwidth into 5 pF

* SINKS
xsinkp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, twice the reference
xsinkn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, twice the reference
.ends
