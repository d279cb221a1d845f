.subckt rref op on vss

* REFERENCE RESISTOR
* Six replica units drive it, so each side is 19.9k/6: two 1.658k segments at w=5.73, the
* width of the R_S segments, so the two track. Heads are 3.5 % of R_ref, which moves
* +496 ppm/K at 27 C with 1.2 ppm/K^2.
XRp1 op middle_p vss sky130_fd_pr__res_high_po w=5.73 l=27.99 $ body dominated
XRp2 middle_p middle vss sky130_fd_pr__res_high_po w=5.73 l=27.99
XRn1 middle middle_n vss sky130_fd_pr__res_high_po w=5.73 l=27.99
XRn2 middle_n on vss sky130_fd_pr__res_high_po w=5.73 l=27.99
.ends rref
