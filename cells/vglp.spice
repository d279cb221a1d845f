.subckt vglp vg vgf vss
* Low-pass from the loop's vg to the filter OTAs' tail gates. No DC current flows through it, so
* vgf equals vg at rest; the gates and the plates below set its corner near 87 kHz at tt.

* RESISTOR
xr vg vgf vss sky130_fd_pr__res_high_po w=0.5 l=375 $ 251 kOhm; 111 kHz at fast, -40 C with low passives

* CAPACITOR
xc1 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 5.1 pF in three plates beside 1.5 pF of tail gates
xc2 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xc3 vgf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends
