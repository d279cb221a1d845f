.subckt cmfb outp outn vcm cmo vg vbp vdd vss

* TAILS
* Mirrors in this cell and in the OTA use one unit width each because the
* kit's bins shift the current per micron by about 20 % between widths.
xtailp sourcep vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one OTA tail unit, 2.5 uA
xtailn sourcen vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one OTA tail unit, 2.5 uA

* SENSE PAIRS
xsensep vdd outp sourcep sourcep sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well
xrefp cmo vcm sourcep sourcep sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well
xsensen vdd outn sourcen sourcen sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well
xrefn cmo vcm sourcen sourcen sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well

* LOADS
* The diode is an OTA load unit under a cascode on vbp, so it works at the
* load's own Vsd and the mirror ratio of 2 holds at every corner. The sense
* drains go straight to vdd: a cascoded dummy there starved the sense pair when
* a high vg raised the tails, and the loop then latched with vg at the rail.
xdiode topc cmo vdd vdd sky130_fd_pr__pfet_01v8 w=15.84 l=1.98 ad=4.594 as=4.594 pd=32.26 ps=32.26 $ one OTA load unit, 2.5 uA
xdiodec cmo vbp topc topc sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half an OTA cascode

* WIRE LOADS
cw_sourcep sourcep vss 2f $ within the pair
cw_sourcen sourcen vss 2f $ within the pair
cw_topc topc vss 2f $ stacked drain
.ends
