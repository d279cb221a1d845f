* margins: Vds - Vdsat of every tail, input pair, cascode and load of the core's OTAs at rest, in every Q setting
* This bench runs the schematic core, with the extraction's capacitance on its ports, because
* only the schematic has the device operating points read here.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n code=16 codea={code} codeb={code} tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0 a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
* No DC current flows through the tail low-pass, and ngspice's default tolerances let an operating
* point stop with its two ends millivolts apart; these hold them within microvolts.
.options reltol=1e-4 vntol=1e-8
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
set halves = ( x1a x1b x1c x1d x2.xa x2.xb x3a x3b x3c x3d x4.xa x4.xb x5.xa x5.xb x6.xa x6.xb x7.xa x7.xb x8.xa x8.xb x9.xa x9.xb x10.xa x10.xb )
* Every Q setting. A half that the setting steers off carries no current in its cascodes and
* loads, so only its tail and pair are judged. QSEL is set on its pin sources, as alterparam and reset
* would expand the netlist again; the pwl is set with the dc value, because an op that falls back to
* a transient op takes the pwl's value at t = 0.
foreach qmode 0 1 2
  let qsel0_v = @vvdd[dc]*($qmode - 2*floor($qmode/2))
  let qsel1_v = @vvdd[dc]*floor($qmode/2)
  alter vqsel0 dc = $&qsel0_v
  alter @vqsel0[pwl] = [ 0 $&qsel0_v 1 $&qsel0_v ]
  alter vqsel1 dc = $&qsel1_v
  alter @vqsel1[pwl] = [ 0 $&qsel1_v 1 $&qsel1_v ]
  op
  let tail_margin_mv = 1e4
  let pair_margin_mv = 1e4
  let ncascode_margin_mv = 1e4
  let pcascode_margin_mv = 1e4
  let load_margin_mv = 1e4
  foreach half $halves
    let margin = 1e3*(abs(@m.xdut.xip.xcore.{$half}.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xip.xcore.{$half}.xtail1.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin lt tail_margin_mv
      let tail_margin_mv = margin
    end
    foreach device xinp xinn
      let margin = 1e3*(abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
      if margin lt pair_margin_mv
        let pair_margin_mv = margin
      end
    end
    let cascode_current = abs(@m.xdut.xip.xcore.{$half}.xcasn.msky130_fd_pr__nfet_01v8_lvt[id])
    if cascode_current gt 0.1u
      foreach device xcasn xcasp
        let margin = 1e3*(abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
        if margin lt ncascode_margin_mv
          let ncascode_margin_mv = margin
        end
      end
      foreach device xpcasn xpcasp
        let margin = 1e3*(abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
        if margin lt pcascode_margin_mv
          let pcascode_margin_mv = margin
        end
      end
      foreach device xloadn1 xloadp1
        let margin = 1e3*(abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
        if margin lt load_margin_mv
          let load_margin_mv = margin
        end
      end
    end
  end
  echo qsel $qmode
  print tail_margin_mv pair_margin_mv ncascode_margin_mv pcascode_margin_mv load_margin_mv

* LEAST OF ALL
  let least_margin_mv = tail_margin_mv
  foreach name pair_margin_mv ncascode_margin_mv pcascode_margin_mv load_margin_mv
    if $name lt least_margin_mv
      let least_margin_mv = $name
    end
  end
  print least_margin_mv
end
.endc
.end
