* startup: Vg settling from power-up, from Vg at VDD, after a trim code step while running, and at
* the wake from power-down with the bias source left on and turned off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param start=0 ramp=5u code=16 codea={abs(code - 1)} codeb={code} tcode=40u qmode=0 fmode=0 pdmode=0 acmag=0 vgstart=0
.param a05=0 a2=0 a8=0 a14=0
.param qnext=0 tq=1 fnext=0 tf=1 tpdon=1 twake=2 srcoff=0
.include board.inc
.include ../cells/vitaltrack.spice

xdut inp inn outp outn vcm vref ibias trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 fsel pd vdd 0 vitaltrack
.ic v(xdut.vg)={vgstart*vdd} v(xdut.xip.vgf)={vgstart*vdd}

.control
set num_threads=1
setplot const
* No tone runs, so a 50 ns step resolves every settling time here to 50 ns.
let step = 50n
set stuck = 0

* POWER-UP FROM ALL NODES AT 0, THEN ONE CODE STEP TO THE CODE UNDER TEST AT 40 US
* Each window is judged on the loop's vg and on the filter OTAs' tail node vgf, and the lock at its end.
save xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
tran 50n 80u 0 50n uic
linearize xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
let lock = v(xdut.xip.op, xdut.xip.on)/v(xdut.xip.tp, xdut.xip.tn)
let split = floor(40u/const.step)
let index = vector(split)
let lock_powerup = lock[split - 1]
if abs(lock_powerup - 1) gt 0.01
  set stuck = 1
end
let settle_powerup_us = 0
let settle_code_us = 0
foreach node xdut.vg xdut.xip.vgf
  let wave = v($node)
  let first = wave[0, split - 1]
  let final = first[split - 1]
  let outside = abs(first - final) gt 0.01*final
  let settle = (vecmax(outside*index) + 1)*const.step*1e6
  if settle gt settle_powerup_us
    let settle_powerup_us = settle
  end
  let second = wave[split, length(wave) - 1]
  let final = second[length(second) - 1]
  let outside = abs(second - final) gt 0.01*final
  let settle = (vecmax(outside*vector(length(second))) + 1)*const.step*1e6
  if settle gt settle_code_us
    let settle_code_us = settle
  end
end
let lock_ratio = lock[length(lock) - 1]
if abs(lock_ratio - 1) gt 0.01
  set stuck = 1
  let settle_code_us = 1000
end
if abs(lock_powerup - 1) gt 0.01
  let settle_powerup_us = 1000
end
print settle_powerup_us lock_powerup settle_code_us lock_ratio
set powerup = "$&settle_powerup_us"
set code = "$&settle_code_us"

* VDD PRESENT, VG STARTING AT VDD, ALL OTHER NODES AT 0
alterparam start=1
alterparam codea={code}
alterparam tcode=1
alterparam vgstart=1
reset
save xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
tran 50n 40u 0 50n uic
linearize xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
let lock = v(xdut.xip.op, xdut.xip.on)/v(xdut.xip.tp, xdut.xip.tn)
let settle_high_us = 0
foreach node xdut.vg xdut.xip.vgf
  let wave = v($node)
  let final = wave[length(wave) - 1]
  let outside = abs(wave - final) gt 0.01*final
  let settle = (vecmax(outside*vector(length(wave))) + 1)*const.step*1e6
  if settle gt settle_high_us
    let settle_high_us = settle
  end
end
let lock_ratio = lock[length(lock) - 1]
if abs(lock_ratio - 1) gt 0.01
  set stuck = 1
  let settle_high_us = 1000
end
print settle_high_us lock_ratio
set high = "$&settle_high_us"

* WAKE FROM POWER-DOWN
* PD is up from power-up and falls at 10 us; with srcoff = 1 the chip's bias source is off until
* then and rises with the wake. Each wake is judged from its edge to 40 us after it.
alterparam start=0
alterparam vgstart=0
alterparam pdmode=1
alterparam tpdon=6u
alterparam twake=10u
set wake = 0
foreach off 0 1
  alterparam srcoff=$off
  reset
  save xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
  tran 50n 50u 0 50n uic
  linearize xdut.vg xdut.xip.vgf xdut.xip.op xdut.xip.on xdut.xip.tp xdut.xip.tn
  let lock = v(xdut.xip.op, xdut.xip.on)/v(xdut.xip.tp, xdut.xip.tn)
  let edge = floor(10u/const.step)
  let settle_wake_us = 0
  foreach node xdut.vg xdut.xip.vgf
    let wave = v($node)
    let after = wave[edge, length(wave) - 1]
    let final = after[length(after) - 1]
    let outside = abs(after - final) gt 0.01*final
    let settle = (vecmax(outside*vector(length(after))) + 1)*const.step*1e6
    if settle gt settle_wake_us
      let settle_wake_us = settle
    end
  end
  let lock_ratio = lock[length(lock) - 1]
  if abs(lock_ratio - 1) gt 0.01
    set stuck = 1
    let settle_wake_us = 1000
  end
  echo wake srcoff $off
  print settle_wake_us lock_ratio
  if settle_wake_us gt $wake
    set wake = "$&settle_wake_us"
  end
end
let wake_us = $wake
print wake_us

* WORST START
let settle_us = $high
if $powerup gt settle_us
  let settle_us = $powerup
end
if $code gt settle_us
  let settle_us = $code
end
let stuck_runs = $stuck
print stuck_runs
print settle_us
.endc
.end
