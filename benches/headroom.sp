* headroom: margins of OTA2's pfets and OTA4's input pair at the LP crest with the largest allowed tone, at Q = 2 and Q = 1
* This bench runs the schematic core, with the extraction's capacitance on its ports, because
* only the schematic has the device operating points read here.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1u code=16 codea={code} codeb={code} tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0
.param a05=0 a2=25m a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
* 100 mVpp differential at 2 MHz, and then at Q = 1 at 1.4 MHz, where LP peaks at 2.31 times the
* input. OTA2's pfets and OTA4's input pair carry the LP swing. The transient starts from the operating
* point, so every loop is settled and the tone alone settles, to within 0.03 mV at every corner and
* code after 6 periods at Q = 2 and 3 at Q = 1. LP's peak and each margin are then read over each of
* the next two whole periods, and the worse of the two is taken. With FSEL = 1 every swing is the same
* at half the frequency, so the bench runs at FSEL = 0 only.
set pfets = ( x2.xa.xloadn1.msky130_fd_pr__pfet_01v8 x2.xb.xloadn1.msky130_fd_pr__pfet_01v8 x2.xa.xloadp1.msky130_fd_pr__pfet_01v8 x2.xb.xloadp1.msky130_fd_pr__pfet_01v8 x2.xa.xpcasn.msky130_fd_pr__pfet_01v8 x2.xb.xpcasn.msky130_fd_pr__pfet_01v8 x2.xa.xpcasp.msky130_fd_pr__pfet_01v8 x2.xb.xpcasp.msky130_fd_pr__pfet_01v8 )
set pair = ( x4.xa.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xb.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xa.xinn.msky130_fd_pr__nfet_01v8_lvt x4.xb.xinn.msky130_fd_pr__nfet_01v8_lvt )
save xdut.xip.lpp xdut.xip.lpn
foreach device $pfets $pair
  save @m.xdut.xip.xcore.{$device}[vds] @m.xdut.xip.xcore.{$device}[vdsat]
end
* Q = 1 is set on the pin and tone sources, as alterparam and reset would expand the netlist again.
* The pwl is set with the dc value, because an op that falls back to a transient op takes the pwl's
* value at t = 0.
foreach qmode 0 1
  if $qmode eq 0
    let period = 500n
    let settle = 6*period
  else
    let qsel0_v = @vvdd[dc]
    alter vqsel0 dc = $&qsel0_v
    alter @vqsel0[pwl] = [ 0 $&qsel0_v 1 $&qsel0_v ]
    alter @vtonep2[sin] = [ 0 0 2meg ]
    alter @vtonen2[sin] = [ 0 0 2meg 0 0 180 ]
    alter @vtonep4[sin] = [ 0 25m 1.4meg ]
    alter @vtonen4[sin] = [ 0 25m 1.4meg 0 0 180 ]
    let period = 1/1.4meg
    let settle = 3*period
  end
  let middle = settle + period
  let stop = settle + 2*period
* The transient makes its own plot current, where these vectors are out of reach, so the window
* edges are kept as variables.
  set earlier = $&settle
  set later = $&middle
  set stop = $&stop
  tran 5n $stop 0 5n

* READINGS OVER THE LAST TWO PERIODS
* A reading that moves by more than 0.1 mV from one period to the next has not settled; its error line
* fails the run, and the figures are left unprinted.
  let settled = 1
  let lp_swing = v(xdut.xip.lpp, xdut.xip.lpn)
  meas tran earlier_peak_v max lp_swing from=$earlier to=$later
  meas tran lp_peak_v max lp_swing from=$later to=$stop
  let lp_peak_mv = 1e3*lp_peak_v
  if earlier_peak_v gt lp_peak_v
    let lp_peak_mv = 1e3*earlier_peak_v
  end
  if abs(lp_peak_v - earlier_peak_v) gt 1e-4
    echo error: the LP peak moves from $&earlier_peak_v to $&lp_peak_v V over the last two periods at QSEL $qmode
    let settled = 0
  end
  let ota2_pfet_margin_mv = 1e4
  foreach device $pfets
    let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
    meas tran earlier_margin_mv min margin from=$earlier to=$later
    meas tran device_margin_mv min margin from=$later to=$stop
    if abs(device_margin_mv - earlier_margin_mv) gt 0.1
      echo error: the margin of $device moves from $&earlier_margin_mv to $&device_margin_mv mV over the last two periods at QSEL $qmode
      let settled = 0
    end
    if earlier_margin_mv lt ota2_pfet_margin_mv
      let ota2_pfet_margin_mv = earlier_margin_mv
    end
    if device_margin_mv lt ota2_pfet_margin_mv
      let ota2_pfet_margin_mv = device_margin_mv
    end
  end
  let ota4_pair_margin_mv = 1e4
  foreach device $pair
    let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
    meas tran earlier_margin_mv min margin from=$earlier to=$later
    meas tran device_margin_mv min margin from=$later to=$stop
    if abs(device_margin_mv - earlier_margin_mv) gt 0.1
      echo error: the margin of $device moves from $&earlier_margin_mv to $&device_margin_mv mV over the last two periods at QSEL $qmode
      let settled = 0
    end
    if earlier_margin_mv lt ota4_pair_margin_mv
      let ota4_pair_margin_mv = earlier_margin_mv
    end
    if device_margin_mv lt ota4_pair_margin_mv
      let ota4_pair_margin_mv = device_margin_mv
    end
  end
  if settled gt 0
    echo qsel $qmode
    print lp_peak_mv ota2_pfet_margin_mv ota4_pair_margin_mv
  end
end
.endc
.end
