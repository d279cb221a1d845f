.include ipcore.spice

.subckt vitaltrack inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd vss

* LOOPS CLOSED
xip inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd vss
+ vg vg cmbp cmbp cmlp cmlp cmrep cmrep ipcore
.ends vitaltrack
