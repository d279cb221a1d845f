* bias: the OTA's stack margins on the bias cell's cascode gates, with Vg where the trimmed loop holds gm
.param vcm_level={0.75*vref}
.include ../../cells/ota.spice

vvdd vdd 0 dc {vdd}

* IBIAS AND PD
vrail rail 0 dc {vdd}
iibias rail nbias dc 10u
ribias rail nbias 10meg
vpd pd_source 0 dc 0
rpd pd_source pd 1k

* VCM AND VG
* VCM is the string's midpoint, three quarters of VREF. Vg is searched below.
vvcm vcm 0 dc {vcm_level}
vvg vg 0 dc 0.6

xdut nbias nbg vcm vg vbn vbp pd vdd 0 bias

* ONE FILTER OTA
* Its gates load vbn and vbp as one OTA of the core does; its common-mode loop is closed and its
* outputs are held at VCM, so each source reads one output current.
vinp inp 0 dc {vcm_level}
vinn inn 0 dc {vcm_level}
voutp outp_hold outp dc 0
voutn outn_hold outn dc 0
eoutp outp_hold 0 vcm 0 1
eoutn outn_hold 0 vcm 0 1
xota inp inn outp outn cm cm vcm vg vbn vbp vdd 0 ota

.options reltol=1e-4 vntol=1e-8

.control
set num_threads=1
op
let level = v(vcm)
set vcm_level = "$&level"
let high = level + 2.5m
let low = level - 2.5m
set high = "$&high"
set low = "$&low"

* VG SEARCH
* Secant steps on Vg until the OTA's differential gm is 50.3 uS, f0 = 2.00 MHz on 4 pF. Each
* round's figures are kept in shell variables, which outlive the plot of every op.
set vg_old = 0.5
set gm_old = 0
set vg_new = 0.5
set round = 0
repeat 8
  alter vvg dc = $vg_new
  alter vinp dc = $high
  alter vinn dc = $low
  op
  let up = i(voutp) - i(voutn)
  set up = "$&up"
  alter vinp dc = $low
  alter vinn dc = $high
  op
  let gm_new = abs($up - (i(voutp) - i(voutn))) / 10m
  if $round eq 0
    let vg_next = 0.6
  else if abs(gm_new - 50.3u) lt 1n
    let vg_next = $vg_new
  else
    let vg_next = $vg_new + (50.3u - gm_new) * ($vg_new - $vg_old) / (gm_new - $gm_old)
  end
  set vg_old = $vg_new
  set gm_old = "$&gm_new"
  set vg_new = "$&vg_next"
  let count = $round + 1
  set round = "$&count"
end
alter vvg dc = $vg_old
alter vinp dc = $vcm_level
alter vinn dc = $vcm_level
op
let gm_us = 1e6 * $gm_old
let vg_mv = 1e3 * v(vg)
let vbn_mv = 1e3 * v(vbn)
let vbp_mv = 1e3 * v(vbp)
print vg_mv gm_us vbn_mv vbp_mv

* MARGINS
* Vds - Vdsat of the devices that the cascode gates place: the pair and nfet cascodes under
* vbn, the pfet cascodes and loads under vbp
let pair_mv = 1e4
let ncascode_mv = 1e4
let pcascode_mv = 1e4
let load_mv = 1e4
foreach half xa xb
  foreach device xinp xinn
    let margin = 1e3*(abs(@m.xota.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt pair_mv
      let pair_mv = margin
    end
  end
  foreach device xcasn xcasp
    let margin = 1e3*(abs(@m.xota.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.{$half}.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
    if margin lt ncascode_mv
      let ncascode_mv = margin
    end
  end
  foreach device xpcasn xpcasp
    let margin = 1e3*(abs(@m.xota.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt pcascode_mv
      let pcascode_mv = margin
    end
  end
  foreach device xloadn1 xloadn2 xloadp1 xloadp2
    let margin = 1e3*(abs(@m.xota.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.{$half}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    if margin lt load_mv
      let load_mv = margin
    end
  end
end
print pair_mv ncascode_mv pcascode_mv load_mv

* LEAST OF ALL
let window_mv = pair_mv
foreach name ncascode_mv pcascode_mv load_mv
  if $name lt window_mv
    let window_mv = $name
  end
end
print window_mv
.endc
.end
