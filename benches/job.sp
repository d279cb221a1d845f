* job: the whole IP from power-up, tones at 0.5, 2 and 8 MHz, trim at code 16
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=1u codea=16 codeb=16 tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0
.param a05=12.5m a2=12.5m a8=12.5m a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
save outp outn xdut.xip.vg xdut.xip.lpp xdut.xip.lpn
tran 5n 40u 20u 5n uic
linearize outp outn
let out = outp - outn
let count = length(out)
let window = out[count - 2001, count - 2]
let phase = 2*pi*2meg*(time[count - 2001, count - 2] - time[count - 2001])
let a_low = 2*sqrt(mean(window*cos(phase/4))^2 + mean(window*sin(phase/4))^2)
let a_mid = 2*sqrt(mean(window*cos(phase))^2 + mean(window*sin(phase))^2)
let a_high = 2*sqrt(mean(window*cos(4*phase))^2 + mean(window*sin(4*phase))^2)
let sel_low = 20*log10(a_mid/a_low)
let sel_high = 20*log10(a_mid/a_high)
let sel_db = sel_low
if sel_high < sel_low
  let sel_db = sel_high
end
print a_low a_mid a_high sel_low sel_high
print sel_db
.endc
.end
