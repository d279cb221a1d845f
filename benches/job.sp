* job: the whole IP from power-up, tones at 0.5, 2 and 8 MHz, trim at code 16; headroom at the largest tone
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=1u codea=16 codeb=16 tcode=1 acmag=0
.param a05=12.5m a2=12.5m a8=12.5m
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vitaltrack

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

* HEADROOM WITH THE LARGEST ALLOWED TONE, 100 MVPP DIFFERENTIAL AT 2 MHZ
* OTA2's pfets and OTA4's input pair carry the LP swing, twice the BP swing at f0.
alterparam a05=0
alterparam a8=0
alterparam a2=25m
reset
save xdut.xip.lpp xdut.xip.lpn
foreach device x2.xloadn1.msky130_fd_pr__pfet_01v8 x2.xloadp1.msky130_fd_pr__pfet_01v8 x2.xpcasn.msky130_fd_pr__pfet_01v8 x2.xpcasp.msky130_fd_pr__pfet_01v8 x4.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xinn.msky130_fd_pr__nfet_01v8_lvt
  save @m.xdut.xip.xcore.{$device}[vds] @m.xdut.xip.xcore.{$device}[vdsat]
end
tran 5n 30u 0 5n uic
let lp_swing = v(xdut.xip.lpp, xdut.xip.lpn)
meas tran lp_peak_v max lp_swing from=25u to=30u
let lp_peak_mv = lp_peak_v*1e3
let ota2_pfet_margin_mv = 1e4
let ota4_pair_margin_mv = 1e4
foreach device x2.xloadn1.msky130_fd_pr__pfet_01v8 x2.xloadp1.msky130_fd_pr__pfet_01v8 x2.xpcasn.msky130_fd_pr__pfet_01v8 x2.xpcasp.msky130_fd_pr__pfet_01v8
  let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
  meas tran device_margin_mv min margin from=25u to=30u
  if device_margin_mv lt ota2_pfet_margin_mv
    let ota2_pfet_margin_mv = device_margin_mv
  end
end
foreach device x4.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xinn.msky130_fd_pr__nfet_01v8_lvt
  let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
  meas tran device_margin_mv min margin from=25u to=30u
  if device_margin_mv lt ota4_pair_margin_mv
    let ota4_pair_margin_mv = device_margin_mv
  end
end
print lp_peak_mv ota2_pfet_margin_mv ota4_pair_margin_mv
.endc
.end
