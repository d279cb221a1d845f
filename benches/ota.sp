* ota: open-loop DC gain of OTA2 (BP to LP) inside the IP, at the loop's own Vg
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n code=16 codea={code} codeb={code} tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0.5 a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
* No DC current flows through the tail low-pass, and ngspice's default tolerances let an operating
* point stop with its two ends millivolts apart; these hold them within microvolts.
.options reltol=1e-4 vntol=1e-8
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack

.control
set num_threads=1
* LP has no DC load besides OTA4's gates and C1, so V(LP)/V(BP) near DC is OTA2's open-loop gain.
* Only nets are probed, because the extracted core renames every device. Every Q setting is run,
* although the setting leaves OTA2 itself as it is. QSEL is set on its pin sources, as alterparam and
* reset would expand the netlist again; the pwl is set with the dc value, because an op that falls
* back to a transient op takes the pwl's value at t = 0. Vg is read from the plot of the operating
* point that the first AC runs (keepopinfo), which saves an op of its own.
option keepopinfo
foreach qmode 0 1 2
  let qsel0_v = @vvdd[dc]*($qmode - 2*floor($qmode/2))
  let qsel1_v = @vvdd[dc]*floor($qmode/2)
  alter vqsel0 dc = $&qsel0_v
  alter @vqsel0[pwl] = [ 0 $&qsel0_v 1 $&qsel0_v ]
  alter vqsel1 dc = $&qsel1_v
  alter @vqsel1[pwl] = [ 0 $&qsel1_v 1 $&qsel1_v ]
  ac lin 1 3 3
  if $qmode eq 0
    setplot previous
    let vg_v = v(xdut.vg)
    print vg_v
    setplot next
  end
  let gain = v(xdut.xip.lpp, xdut.xip.lpn)/v(xdut.xip.bpp, xdut.xip.bpn)
  let gain_db = db(gain)
  echo qsel $qmode
  print gain_db
end
.endc
.end
