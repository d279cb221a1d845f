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
* point, so every loop is settled and the tone alone settles, within 2 us at Q = 1 and 2; the margins
* are read over the last 4 us of 12. With FSEL = 1 every swing is the same at half the frequency, so
* the bench runs at FSEL = 0 only.
set pfets = ( x2.xa.xloadn1.msky130_fd_pr__pfet_01v8 x2.xb.xloadn1.msky130_fd_pr__pfet_01v8 x2.xa.xloadp1.msky130_fd_pr__pfet_01v8 x2.xb.xloadp1.msky130_fd_pr__pfet_01v8 x2.xa.xpcasn.msky130_fd_pr__pfet_01v8 x2.xb.xpcasn.msky130_fd_pr__pfet_01v8 x2.xa.xpcasp.msky130_fd_pr__pfet_01v8 x2.xb.xpcasp.msky130_fd_pr__pfet_01v8 )
set pair = ( x4.xa.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xb.xinp.msky130_fd_pr__nfet_01v8_lvt x4.xa.xinn.msky130_fd_pr__nfet_01v8_lvt x4.xb.xinn.msky130_fd_pr__nfet_01v8_lvt )
foreach qmode 0 1
  if $qmode gt 0
    alterparam qmode=$qmode
    alterparam a2=0
    alterparam a14=25m
    reset
  end
  save xdut.xip.lpp xdut.xip.lpn
  foreach device $pfets $pair
    save @m.xdut.xip.xcore.{$device}[vds] @m.xdut.xip.xcore.{$device}[vdsat]
  end
  tran 5n 12u 0 5n
  let lp_swing = v(xdut.xip.lpp, xdut.xip.lpn)
  meas tran lp_peak_v max lp_swing from=8u to=12u
  let lp_peak_mv = lp_peak_v*1e3
  let ota2_pfet_margin_mv = 1e4
  let ota4_pair_margin_mv = 1e4
  foreach device $pfets
    let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
    meas tran device_margin_mv min margin from=8u to=12u
    if device_margin_mv lt ota2_pfet_margin_mv
      let ota2_pfet_margin_mv = device_margin_mv
    end
  end
  foreach device $pair
    let margin = 1e3*(abs(@m.xdut.xip.xcore.{$device}[vds]) - abs(@m.xdut.xip.xcore.{$device}[vdsat]))
    meas tran device_margin_mv min margin from=8u to=12u
    if device_margin_mv lt ota4_pair_margin_mv
      let ota4_pair_margin_mv = device_margin_mv
    end
  end
  echo qsel $qmode
  print lp_peak_mv ota2_pfet_margin_mv ota4_pair_margin_mv
end
.endc
.end
