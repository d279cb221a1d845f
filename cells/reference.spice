.include refnet.spice
.include rref.spice

.subckt reference vref trim0 trim1 trim2 trim3 trim4 pd vcm sp sn tp tn op on vdd vss
xref vref trim0 trim1 trim2 trim3 trim4 pd vcm sp sn tp tn vdd vss refnet
xrref op on vss rref
.ends reference
