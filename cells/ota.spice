.include cmfb.spice

.subckt ota inp inn outp outn cmo cmi vcm vg vbn vbp vdd vss

* TAIL
xtail1 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset
xtail2 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset
xtail3 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset
xtail4 tail vg vss vss sky130_fd_pr__nfet_01v8 w=10 l=1.2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 8.3 keeps the tail 50 mV at slow, 125 C at the trimmed code; area for the replica offset

* INPUT PAIR
xinp lown inp tail tail sky130_fd_pr__nfet_01v8_lvt w=6.72 l=5.6 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gm/ID 10 at 5 uA, area for the replica offset, own p-well
xinn lowp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=6.72 l=5.6 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ gm/ID 10 at 5 uA, area for the replica offset, own p-well

* NFET CASCODES
xcasn outn vbn lown vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat and short for the pole at lown
xcasp outp vbn lowp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vdsat and short for the pole at lowp

* PFET CASCODES
xpcasn outn vbp highn highn sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ own n-well, low density keeps vbp up
xpcasp outp vbp highp highp sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ own n-well, low density keeps vbp up

* LOADS
xloadn1 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=15.84 l=1.98 ad=4.594 as=4.594 pd=32.26 ps=32.26 $ cmfb diode unit, Vdsat 0.1, area for the replica offset
xloadn2 highn cmi vdd vdd sky130_fd_pr__pfet_01v8 w=15.84 l=1.98 ad=4.594 as=4.594 pd=32.26 ps=32.26 $ cmfb diode unit, Vdsat 0.1, area for the replica offset
xloadp1 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=15.84 l=1.98 ad=4.594 as=4.594 pd=32.26 ps=32.26 $ cmfb diode unit, Vdsat 0.1, area for the replica offset
xloadp2 highp cmi vdd vdd sky130_fd_pr__pfet_01v8 w=15.84 l=1.98 ad=4.594 as=4.594 pd=32.26 ps=32.26 $ cmfb diode unit, Vdsat 0.1, area for the replica offset

* COMMON-MODE FEEDBACK
xcmfb outp outn vcm cmo vg vbp vdd vss cmfb

* WIRE LOADS
cw_tail tail vss 6f $ pair to four tail units
cw_lown lown vss 2f $ stacked drain
cw_lowp lowp vss 2f $ stacked drain
cw_highn highn vss 4f $ two load units to cascode
cw_highp highp vss 4f $ two load units to cascode
.ends
