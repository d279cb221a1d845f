* model block: R_ref between the replica outputs, at the loop's output swing about VCM
.param vcm=0.9 swing=0.05

vop op 0 dc {vcm + swing/2}
von on 0 dc {vcm - swing/2}
xrref op on 0 rref
.end
