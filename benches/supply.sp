* supply: current from VDD in a settled transient at code 16
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=1u codea=16 codeb=16 tcode=1 qmode=0 acmag=0
.param a05=0 a2=0 a8=0 a14=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 vdd 0 vitaltrack

.control
set num_threads=1
save i(vvdd)
tran 10n 40u 0 10n uic
meas tran supply_a avg i(vvdd) from=30u to=40u
let idd_ua = -supply_a*1e6
print idd_ua
.endc
.end
