* model block: R_ref between the replica outputs, at the loop's output swing about VCM
.param vcm=0.9 swing=0.05

vop op 0 dc {vcm + swing/2}
von on 0 dc {vcm - swing/2}
vvdd vdd 0 dc {vdd}
vvref vref_source 0 dc {vref}
rvref vref_source vref 1k
xref vref 0 0 0 0 0 0 vcm_string sp sn tp tn op on vdd 0 reference
.end
