* tuneloop: gain of the gm tuning loop, opened between the erramp output and the tail gates
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=1 ramp=1n code=16 codea={code} codeb={code} tcode=1 qmode=0 fmode=0 pdmode=0 acmag=0
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
* No DC current flows through the tail low-pass, and ngspice's default tolerances let an operating
* point stop with its two ends millivolts apart; these hold them within microvolts.
.options reltol=1e-4 vntol=1e-8
.include board.inc
.include ../cells/ipcore.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0
+ vgo vg cmbp cmbp cmlp cmlp cmrep cmrep ipcore

* INJECTION (Middlebrook): voltage in series, then current into the driver side
vinject vg vgo dc 0 ac 1
iinject 0 vgo dc 0 ac 0

.control
set num_threads=1
* Q = 2, then Q = 1. The loop's node carries only the replica's tails in every Q setting, and Q = 1
* has the most halves driving BP behind the low-pass.
foreach qmode 0 1
  if $qmode gt 0
    alterparam qmode=$qmode
    reset
    alter vinject acmag = 1
    alter iinject acmag = 0
  end
  op
  let error = (v(xdut.op) - v(xdut.on))/(v(xdut.tp) - v(xdut.tn)) - 1
  let static_error_pct = 100*error
  let vg_v = v(vg)
  let vglp_offset_uv = 1e6*abs(v(vg) - v(xdut.vgf))
  echo qsel $qmode
  print vg_v static_error_pct vglp_offset_uv
  ac dec 40 100 100meg
  let driver1 = v(vgo)
  let load1 = v(vg)
  set first = $curplot

* LOW-PASS TO THE FILTER TAILS, OUTSIDE THE LOOP
  let lowpass = mag(v(xdut.vgf)/v(vg))
  meas ac vglp_corner_hz when lowpass=0.7071 fall=1
  print vglp_corner_hz
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 40 100 100meg
  let into_load = -i(vinject)
  let into_driver = 1 - into_load
  let tv = -{$first}.driver1/{$first}.load1
  let ti = into_driver/into_load
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossover_hz when loop_mag=1 fall=1
  meas ac crossing_phase find loop_phase at=crossover_hz
  let pm_deg = 180 + crossing_phase
  let dc_gain_db = db(loop[0])
  print crossover_hz dc_gain_db pm_deg
end
.endc
.end
