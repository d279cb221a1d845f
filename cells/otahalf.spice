.include cmfb.spice

.subckt otahalf inp inn outp outn sense cmo cmi vcm vg vbn vbp vdd vss

* TAIL
xtail1 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset
xtail2 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset

* INPUT PAIR
xinp lown inp tail tail sky130_fd_pr__nfet_01v8_lvt w=3.36 l=5.6 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ gm/ID 10 at 2.5 uA, area for the replica offset, own p-well
xinn lowp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=3.36 l=5.6 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ gm/ID 10 at 2.5 uA, area for the replica offset, own p-well

* NFET CASCODES
xcasn outn vbn lown vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vdsat and short for the pole at lown
xcasp outp vbn lowp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vdsat and short for the pole at lowp

* PFET CASCODES
xpcasn outn vbp highn highn sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own n-well, low density keeps vbp up
xpcasp outp vbp highp highp sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own n-well, low density keeps vbp up

* LOADS
xloadn1 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadn2 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadp1 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset
xloadp2 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=1.98 ad=2.297 as=2.297 pd=16.42 ps=16.42 $ Vdsat 0.1, area for the replica offset

* COMMON-MODE SENSE
xcmfb sense cmo vcm vg vbp vdd vss cmfb
.ends
