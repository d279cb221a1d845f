.subckt pdhold pd vg bpp bpn outp outn vcm cmo_bp cmo_lp cmo_rep vdd vss
* Power-down holds of the IP's signal nodes. With every current off these nodes would float; held,
* the outputs, VCM and BP sit at vss, so no follower or load can turn on, and Vg at vss, which
* also takes the filter OTAs' tails down through the low-pass. The common-mode lines go to vdd,
* which turns every OTA load off. Each hold is small and long: off, it leaks picoamperes onto its
* node, and vgf, whose DC level must equal Vg's, has none.

* PD INVERTER
xinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static level, l=0.5 against hot leakage
xinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* HOLDS TO VSS
xvg vg pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.5 kOhm at tt, 10.5 at slow, 125 C, against the 10 pF on Vg: 0.1 us at most
xbpp bpp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower gates, 2 fF on BP
xbpn bpn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp outp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pins, 5 pF pads in 0.05 us at most
xoutn outn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvcm vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.2 kOhm at tt, 3.9 at slow, 125 C: the pin and its 100 pF in 0.4 us, a 1 uA load within 4 mV

* HOLDS TO VDD
xcmbp cmo_bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ BP loads off
xcmlp cmo_lp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ LP loads off
xcmrep cmo_rep pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica loads off

.ends pdhold
