* cmfbloop: gain of each common-mode loop (BP, LP, replica), opened between cmfb output and load gates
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
+ vg vg cmo_bp cmi_bp cmo_lp cmi_lp cmo_rep cmi_rep ipcore

* INJECTION (Middlebrook), one loop at a time
vinject_bp cmi_bp cmo_bp dc 0 ac 0
iinject_bp 0 cmo_bp dc 0 ac 0
vinject_lp cmi_lp cmo_lp dc 0 ac 0
iinject_lp 0 cmo_lp dc 0 ac 0
vinject_rep cmi_rep cmo_rep dc 0 ac 0
iinject_rep 0 cmo_rep dc 0 ac 0

.control
set num_threads=1
* Every loop at Q = 2, then the BP loop at Q = 1 and Q = 4, since the Q setting changes only the
* halves that drive BP, then the BP and LP loops at 1.00 MHz (setting 3: FSEL = 1, Q = 2), since the
* FSEL bank doubles their nodes' capacitance
foreach setting 0 1 2 3
  set loops = ( bp lp rep )
  if $setting gt 0
    set loops = ( bp )
  end
  if $setting lt 3
    set qmode = $setting
    set fmode = 0
  else
    set qmode = 0
    set fmode = 1
    set loops = ( bp lp )
  end
  if $setting gt 0
    alterparam qmode=$qmode
    alterparam fmode=$fmode
    reset
  end
  foreach loopname $loops
    alter vinject_$loopname acmag = 1
    alter iinject_$loopname acmag = 0
    ac dec 20 10k 200meg
    let driver1 = v(cmo_$loopname)
    let load1 = v(cmi_$loopname)
    set first = $curplot
    alter vinject_$loopname acmag = 0
    alter iinject_$loopname acmag = 1
    ac dec 20 10k 200meg
    let into_load = -i(vinject_$loopname)
    let into_driver = 1 - into_load
    let tv = -{$first}.driver1/{$first}.load1
    let ti = into_driver/into_load
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac crossover_hz when loop_mag=1 fall=1
    meas ac crossing_phase find loop_phase at=crossover_hz
    let pm_deg = 180 + crossing_phase
    echo loop $loopname qsel $qmode fsel $fmode
    print crossover_hz pm_deg
    alter iinject_$loopname acmag = 0
  end
end
.endc
.end
