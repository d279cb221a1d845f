.include cmfb.spice

.subckt otahalf inp inn outp outn sense cmo cmi vcm vg casn casp dump vbp vdd vss
* casn, casp and dump are the cascode gates: vbn, vbp and vss in a half that always drives its
* outputs, switched lines in a half that the Q setting steers.

* TAIL
xtail1 tail vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W/L 25 keeps the tail 50 mV at slow with low passives, 125 C, code 16
xtail2 tail vg vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W/L 25 keeps the tail 50 mV at slow with low passives, 125 C, code 16

* INPUT PAIR
xinp lown inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.52 l=5.6 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ gm/ID 10 at 2.5 uA, area for the replica offset, own p-well
xinn lowp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.52 l=5.6 ad=1.021 as=1.021 pd=7.62 ps=7.62 $ gm/ID 10 at 2.5 uA, area for the replica offset, own p-well

* NFET CASCODES
xcasn outn casn lown vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vdsat and short for the pole at lown
xcasp outp casn lowp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vdsat and short for the pole at lowp

* STEERING
* A steered-off half keeps its pair at the same current and drain voltage, with the current taken
* to vdd here, so the pair's gate capacitance on BP is the same in every Q setting.
xdumpn vdd dump lown vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode's twin, holds lown where the cascode did
xdumpp vdd dump lowp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode's twin, holds lowp where the cascode did

* PFET CASCODES
xpcasn outn casp highn highn sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own n-well, low density keeps vbp up
xpcasp outp casp highp highp sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own n-well, low density keeps vbp up

* LOADS
xloadn1 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadn2 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadp1 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadp2 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset

* COMMON-MODE SENSE
* It runs in every Q setting, so that each output keeps the same weight in the common-mode loop.
xcmfb sense cmo vcm vg vbp vdd vss cmfb
.ends
