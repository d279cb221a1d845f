* margins: Vds - Vdsat of every tail, input pair, cascode and load of the ten OTAs at rest
* This bench runs the schematic core, with the extraction's capacitance on its ports, because
* only the schematic has the device operating points read here.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n code=16 codea={code} codeb={code} tcode=1 qmode=0 acmag=0 a05=0 a2=0 a8=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 vdd 0 vitaltrack

.control
set num_threads=1
op
let tail_margin_mv = 1e4
let pair_margin_mv = 1e4
let ncascode_margin_mv = 1e4
let pcascode_margin_mv = 1e4
let load_margin_mv = 1e4
foreach stage 1 2 3 4 5 6 7 8 9 10
  foreach half xa xb
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xtail1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xtail1.msky130_fd_pr__nfet_01v8[vdsat]))
    if margin lt tail_margin_mv
      let tail_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xinp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt pair_margin_mv
      let pair_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xinn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt pair_margin_mv
      let pair_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xcasn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt ncascode_margin_mv
      let ncascode_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xcasp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt ncascode_margin_mv
      let ncascode_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xpcasn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xpcasn.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt pcascode_margin_mv
      let pcascode_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xpcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xpcasp.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt pcascode_margin_mv
      let pcascode_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xloadn1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xloadn1.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt load_margin_mv
      let load_margin_mv = margin
    end
    let margin = 1e3*(abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xloadp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xip.xcore.x{$stage}.{$half}.xloadp1.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt load_margin_mv
      let load_margin_mv = margin
    end
  end
end
print tail_margin_mv pair_margin_mv ncascode_margin_mv pcascode_margin_mv load_margin_mv

* LEAST OF ALL
let least_margin_mv = tail_margin_mv
foreach name pair_margin_mv ncascode_margin_mv pcascode_margin_mv load_margin_mv
  if $name lt least_margin_mv
    let least_margin_mv = $name
  end
end
print least_margin_mv
.endc
.end
