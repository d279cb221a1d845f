* supply: current from VDD in a settled transient at code 16, running and powered down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=1u codea=16 codeb=16 tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
* No tone runs, so the step is long (200 ns); each current is the mean of the last 10 us of 40.

* RUNNING
save i(vvdd)
tran 200n 40u 0 200n uic
meas tran supply_a avg i(vvdd) from=30u to=40u
let idd_ua = -supply_a*1e6
print idd_ua

* POWERED DOWN FROM POWER-UP, THE BIAS SOURCE ON
* The IBIAS current flows into the reference diode, so the pin keeps its working voltage.
alterparam pdmode=1
reset
save i(vvdd) i(vibias) ibias vcm outp outn
tran 200n 40u 0 200n uic
meas tran pd_a avg i(vvdd) from=30u to=40u
meas tran pin_v avg v(ibias) from=30u to=40u
meas tran pin_a avg i(vibias) from=30u to=40u
meas tran vcm_pd_v avg v(vcm) from=30u to=40u
meas tran out_pd_v avg v(outp) from=30u to=40u
let idd_pd_ua = -pd_a*1e6
let ibias_pd_v = pin_v
let ibias_pd_ua = pin_a*1e6
print idd_pd_ua ibias_pd_v ibias_pd_ua vcm_pd_v out_pd_v

* POWERED DOWN, THE CHIP'S BIAS SOURCE TURNED OFF WITH PD
* Its 10 MOhm output resistance still feeds the pin from the bias rail.
alterparam srcoff=1
reset
save i(vvdd) i(vibias) ibias
tran 200n 40u 0 200n uic
meas tran pd_a avg i(vvdd) from=30u to=40u
meas tran pin_v avg v(ibias) from=30u to=40u
meas tran pin_a avg i(vibias) from=30u to=40u
let idd_pd_srcoff_ua = -pd_a*1e6
let ibias_pd_srcoff_v = pin_v
let ibias_pd_srcoff_ua = pin_a*1e6
print idd_pd_srcoff_ua ibias_pd_srcoff_v ibias_pd_srcoff_ua
.endc
.end
