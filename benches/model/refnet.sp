* model block: the reference string at a code, for the step, the target and VCM
.param code=16
.func bit(c, d) {floor(c/d) - 2*floor(c/(2*d))}

vvdd vdd 0 dc {vdd}
vvref vref_source 0 dc {vref}
rvref vref_source vref 1k
vtrim0 trim0 0 dc {vdd*bit(code, 1)}
vtrim1 trim1 0 dc {vdd*bit(code, 2)}
vtrim2 trim2 0 dc {vdd*bit(code, 4)}
vtrim3 trim3 0 dc {vdd*bit(code, 8)}
vtrim4 trim4 0 dc {vdd*bit(code, 16)}

* R_ref's ends on VCM, so it carries no current
xref vref trim0 trim1 trim2 trim3 trim4 0 vcm sp sn tp tn vcm vcm vdd 0 reference
.end
