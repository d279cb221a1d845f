.subckt cmfb sense cmo vcm vg vbp vdd vss

* One side of the difference-pair common-mode amplifier. Each OTA has two, one in each half,
* sensing outp and outn, and their ref drains sum at cmo.

* TAIL
* Mirrors in this cell and in the OTA use one unit width each because the
* kit's bins shift the current per micron by about 20 % between widths.
xtail source vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one OTA tail unit, 2.5 uA

* SENSE PAIR
xsense vdd sense source source sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well
xref cmo vcm source source sky130_fd_pr__nfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ gm/ID 12 at 1.25 uA, own well

* DIODE
* The diode is one load finger under a cascode on vbp, so it works at the
* load's own Vsd and the mirror ratio of 2 holds at every corner. The sense
* drain goes straight to vdd: a cascoded dummy there starved the sense pair when
* a high vg raised the tails, and the loop then latched with vg at the rail.
xdiode top cmo vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ one load finger, 1.25 uA
xdiodec cmo vbp top top sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half a cascode finger, own n-well

.ends
