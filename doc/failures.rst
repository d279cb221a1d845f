Design failures
===============

Each failure met while designing, with its cause and the fix. The runs named are schematic
simulations at the corner given, unless they name the drawn core.

OTA and common-mode feedback
----------------------------

- **Outputs settled at 0.79 V instead of 0.90 V** (single OTA, tt). The cmfb diode had
  1.1 V across it while the loads sat at their knee with 0.19 V, so the mirror ratio was far
  from its design value. Fixed by putting the diode under a cascode on vbp, so that it works
  at the loads' own Vsd.
- **Outputs still 90 mV low** after that fix (tt). The kit's width bins shift the current
  per micron by about 20 % between widths, so a narrow diode did not mirror a wide load.
  Fixed by building every mirror from unit devices of one width, with a ratio of 2.
- **Tail in triode at ss, 125 C, 1.62 V** (Vds - Vdsat of -25 mV). Fixed with wider tail
  units (0.5 uA/um) and the input pair's body on its source, in an isolated p-well.
- **Load margin of 22 mV when hot** (ff, 125 C). Fixed with wider loads and pfet cascodes
  and a lower vbp.
- **nfet cascode window of 31 to 35 mV at the LP crest** (ss and ff, 125 C, +-50 mV a side).
  Fixed with a W=4, L=0.35 cascode and a re-centred vbn stack.
- **The tuning loop had a second stable state with Vg at VDD** (whole IP, tt, operating
  point). With a cascoded dummy diode on the sense drains, a high Vg raised the cmfb tails
  beyond what the dummy could carry; the sense pair went into triode, the tail current moved
  to the vcm side, the loads turned fully on and the replica's outputs rose to 1.68 V. V(op, on)
  then fell back to 31 mV, under the 48.7 mV target, and the error amplifier held Vg at the
  rail. Fixed by returning the sense drains straight to vdd; V(op, on) now stays above 60 mV
  for any Vg up to VDD at tt.
- **The same state came back at 125 C** (trim bench, tt, 125 C: Q 0.71 and the operating
  point with Vg at VDD). With less mobility the replica's outputs collapse at a lower Vg,
  and V(op, on) fell under the target again. Fixed with a current limit in the error
  amplifier: a copy of one OTA tail unit senses Vg, and once its current passes 6 uA, about
  2.4 times the nominal unit current, the excess pulls Vg down. The whole IP now settles
  with Vg at 0.604 V at 125 C (tuneloop bench, tt).
- **Start from Vg at VDD took 20.8 us at fast, 125 C** (startup bench). The current limit,
  at 6 uA, caught Vg only 28 mV above its final value. The error amplifier's input then saw
  7 mV of error, and its first stage recharged the Miller capacitor, which the fall of Vg
  had discharged, at 0.2 uA. Fixed by raising the limit to 8 uA, which leaves the amplifier
  a larger error and full slew current: 13.6 us at fast, 125 C and 12.7 us at slow, 125 C,
  with every start ending locked.

Reference network
-----------------

- **f0 drifted -1.55 % at 125 C** with the code held (trim bench, tt), with a head share of
  32 % in the step resistor (25 short segments of 1 um a half). The drift bent down at the
  hot end only. Fixed by raising the share to 53 % (43 short segments of 0.5 um a half),
  which moved the drift to -0.33 % at -40 C and -0.34 % at 125 C (trim bench, tt).

- **Switch tree seemed to settle in 250 to 800 ns at ss, -40 C.** The cause was ngspice's
  default reltol hiding microvolt detail, not the tree; with reltol 1e-5 the tree settles in
  0.27 us.
- **nfet_01v8 switches were off** (about 377 MOhm) passing 1.0 V taps with a 1.62 V gate at
  ss, -40 C. The n side of each transmission gate is nfet_01v8_lvt.
- **Trim inverters leaked 0.73 uA at ff, 125 C** with L=0.15. L=0.5 cut it to 2.5 nA.

f0 mismatch
-----------

The row takes mean +- 3 sigma of the f0 error at -40 and 125 C over 30 fixed-seed mismatch
samples, each trimmed at 27 C. All runs below are the trim bench on the schematic at tt.

- **-5.09 % at 125 C**, with the drift of the nominal part at -1.55 %. First attempt: the
  end share of the step resistor raised from 32 % to 53 % (see above). Result -4.35 %.
- **-4.35 % at 125 C.** The samples' codes spread by 4.5 codes (sigma), and each part's drift
  follows its code (-0.14 % a code at 125 C), since a part far from code 16 runs its OTAs at
  another overdrive. A study with offset sources in the replica gave, per mV, -1.9 % of gm
  from its input pair, -2.8 % from one side's loads and -1.0 % from its tail, but the tail
  moved the drift most (+0.44 % at 125 C). Second attempt: OTA tails four times larger.
  Result -8.06 %, worse: the drift spread did not shrink, and one sample lost 11.8 % at
  -40 C. The kit's Vth mismatch puts the tail's share under 1 mV, so the code spread from
  the input pair (about 3.5 mV of offset) and the loads (about 2 mV) is what counts.
  The tails were put back.
- Third attempt: the input pair four times larger (w=4.8, l=4) and the loads twice
  (w=11.2, l=1.4), with the cmfb diode kept a load unit. The code spread fell to 2.9 codes
  and the row reached -3.97 % at 125 C and +2.76 % at -40 C, inside +-4 %. The common-mode
  loops lost 5 degrees (79 degrees at -40 C) and Q rose from 2.02 to 2.06.

Offset spread before trim
-------------------------

The spread is the sigma of ln f0 at code 16, 27 C, over the 30 fixed-seed mismatch samples at
tt, on the schematic. The block figures come from ``make offsets`` (tools/spread.py), which
keeps the kit's mismatch on one block at a time; see the design notes.

- **5.75 % on the first circuit** (``make offsets`` at e01bc2e). The replica's loads gave
  4.0 %, its pair 3.2 %, the error amplifier's fold and tails 2.1 % and its pairs 1.6 %.
- **First attempt: the 100 mV step with two replica units into R_ref/2.** The spread fell to
  2.47 % (trim bench, tt), but the step's large-signal error drifted with it. f0 moved
  +3.64 % at -40 C and -2.29 % at 125 C with the end share at 52 %, and f0_mismatch reached
  +5.50 % and -4.60 %. A flat f0 needs about +360 ppm/K more from the network, and the end
  share gives about +5 ppm/K a point up to its end stop near 58 % with 0.5 um segments, so no
  share can balance it. The attempt was dropped after tt; slow, fast and the supply current
  were not run. We went back to the 50 mV step.
- **Second attempt: six replica units into R_ref/6 with the 50 mV step**, and the tap law
  0.990 x 1.022^(code - 16). The spread fell to 2.97 %, f0_mismatch to -2.51 % and +2.01 %,
  the drift at tt stayed within -0.23 % and +0.04 %, and the supply current rose to 229 uA
  (supply bench, tt). The replica now gave 1.45 % (pair) and 1.58 % (loads), and the error
  amplifier, about 2.2 %, dominated. Slow and fast were not run for this attempt.
- **Third attempt: the error amplifier's offset cut.** Input pairs at w=48 l=20, tail units
  six times the area, fold sources degenerated by 20 kOhm on a bias line of their own, and
  the mirror degenerated by 71 kOhm. Its share fell from 2.2 % to 0.72 % (pairs 0.50 %, the
  rest 0.51 %). On the way, pairs of w=72 l=20 cost 12 degrees of tuning-loop margin at tt,
  -40 C; a 0.25 V fold drop left the fold gate no room at 1.62 V, where the slow corner's
  operating point failed; and the fifth compensation plate slowed the start from Vg at VDD
  to 20 to 31 us, until a pull-down on the fold bias, gated by the current limit, brought it
  back under 13 us. With the new vbn and the shorter tail unit of the headroom notes, the
  signoff run on d920aa9 (stopped before its headroom and job benches) gave a spread of
  2.85 %, f0_mismatch -3.13 % and +2.25 % (-40 C), drift from -0.30 % to +0.06 % at tt,
  -0.52 % to +0.12 % at slow and -0.29 % to -0.01 % at fast, and 233 uA (supply bench, tt).
  The block run showed the replica's pair at 1.69 % and loads at 2.04 %, and the short tail
  unit had doubled the replica-to-filter tracking to 0.80 %.
- **Fourth attempt: every OTA's pair and loads at twice the area** at the same W/L (pair
  w=6.72 l=5.6, loads w=15.84 l=1.98, the cmfb diode with them) and the tail unit at w=10
  l=1.2. The spread fell to 1.97 % (``make offsets`` at 19f428a). The pair's input
  capacitance moved f0 at code 16 down by 3.5 %, so the tap law was re-centred at
  k = 1.027, and Q rose to about 2.1. The figures of this circuit are in the README.

Netlists
--------

- **The ota subcircuit was unknown at the top of a bench.** The higher cells included their
  children inside their own .subckt, which made every child local to its parent. The
  includes now stand before the .subckt line.

Benches
-------

- **The startup bench gave no figure.** The kit defines a two-argument max() as a .func,
  which hid ngspice's vector function, and linearize starts a new plot, so a ratio
  computed in the old one was out of reach. The bench now uses vecmax() and linearizes
  every vector it reads, and carries the first run's figures across the reset in control
  variables.
- **gmtemp read -2.1 % of gm at 125 C where the filter's f0 moved -0.38 %** (tt). The probe
  OTA's outputs were held by voltage sources returned to the reference string's vcm node,
  so the probe's common-mode current, which moves with temperature, flowed into the string
  and moved the step and the target. The probe's outputs are now held at a buffered copy of
  vcm, and the bench reads -0.16 % at -40 C and -0.16 % at 125 C (gmtemp, tt, code 16).
- **Decks run after the trim pick in one ngspice session gave no figure.** The tuning-loop
  deck named its first AC plot ac1 and the startup deck kept its step in the const plot
  without selecting it, and the pick's own analyses had taken those places. The decks now
  name the plot they made ($curplot) and select const first. The session's error check also
  took figure names and deck titles that hold the word "error" for errors; it now matches
  whole words and skips the title line.

- **Every deck failed with "Undefined parameter [qsel]"** once the board gained its Q pins
  (pick deck, tt). ngspice took the parameter qsel for the subcircuit of the same name. The
  parameter is qmode.
- **tuneloop gave no figure after its Q = 1 run was added** (every corner). ngspice's reset
  echoes the deck's title, which named the error amplifier, and the session's error check read
  that as an error. The title now says erramp.
- **f0 at Q = 1 read 0.8 % off the model at fast, 125 C** (model and qmodes benches, CI run on
  74ae8b2: f0 at Q = 1 2.0160 MHz, model 2.0000 MHz; at 1.00 MHz 1.0120 against 1.0193 MHz).
  With ngspice's default tolerances the operating point stopped with the two ends of the tail
  low-pass 0.86 mV apart, although no DC current flows through it, and the filter OTAs' gm
  followed vgf. The whole-IP deck now sets reltol=1e-4 and vntol=1e-8, which hold the two ends
  within microvolts in every mode; f0 at Q = 1 then reads 2.0015 and 1.0193 MHz, and the model
  agrees within 0.08 %. On KLU the tuning-loop deck then stopped once with the two ends 9.0 mV
  apart (vglp_offset at slow, -40 C, CI run on 9e98cc3, stopped before its end); every deck that
  takes an operating point now sets the same tolerances.
- **OTA2's pfets read -16.3 mV at the LP crest at slow, -40 C** (headroom, same run). The
  headroom deck had moved from a 30 us power-up to a 12 us transient from the operating point,
  but its supply still ramped from zero, so at 8 to 12 us the loops had not settled and LP's
  common mode stood 100 mV high. The deck now starts at full supply: 106.6 mV there, as before.
- **The model's HD3 and the loop's noise could not run on KLU** (model bench). ngspice runs
  .noise only on its sparse solver; the session switches to it for each noise analysis.

Headroom
--------

- **The tail kept 2 mV at slow, 125 C at the trimmed code** (ota bench at code 27). At code
  16 it kept about 100 mV, but the trimmed part runs 1.5 times the current. The OTA tail
  unit went from w=5 l=2 to w=5 l=0.6 in every copy (OTA, cmfb, vbn sinks, current-limit
  sense), which left 56 mV, and then to w=10 l=1.2 at the same W/L for its matching (see
  the fourth attempt above), which leaves 61 mV at code 28.
- **OTA4's input pair kept 20 mV at the LP crest** (job bench, fast, 125 C, code 16), because
  vbn was two gate-source voltages above ground while the pair's source sits one below VCM.
  vbn is now built on a copy of the tail node (a follower from VCM) plus an I.R step and a
  regular-Vt diode, with every current from an OTA tail unit on Vg. A step of I.R alone
  followed the current too steeply: 30 kOhm left the pair in triode when hot, 60 kOhm left it
  33 mV at fast, 125 C, code 4, and 90 kOhm took the nfet cascodes out of saturation.

- **The nfet cascode kept 45.2 mV at ff with res and cap high, 125 C, code 26**, and OTA4's
  pair only 50.8 mV at the LP crest at ss with res and cap low, 125 C, code 4 (``make
  crossings``, drawn core). vbn must fall with the current for the first and stay up for the
  second. Three attempts, each run with the margins and headroom benches at those two
  crossings:

  - First attempt: the I.R step's resistor from l=20 to l=17. The cascode kept 63.5 mV, but
    the pair fell to 42.1 mV, because the step fell at the slow part too.
  - Second attempt: the same, with the step's regular-Vt diode from w=2 to w=1.5 to lift the
    fixed part. The pair rose to 60.5 mV and the cascode fell back to 47.4 mV.
  - Third attempt, kept: the resistor at l=15 (15.9 kOhm) and the diode at w=1.45. The
    cascode keeps 57.6 mV and the pair 56.9 mV.

  None of the three moved the tail at ss with res and cap low, 125 C, code 16 (15.4 to
  18.1 mV), which stays in the pending list.

- **The tail kept 17.1 mV at ss with res and cap low, 125 C, code 16** (margins bench at that
  crossing, schematic core with the drawn core's port wiring). The tail unit carried 6.0 uA
  with a Vdsat of 112 mV, and the pair's Vgs of 0.744 V under a common mode of 0.877 V left
  it 135 mV. Once the filter tails left the loop's node, the tail unit's gate area no longer
  set the loop's margin, and four sizes were run at that crossing, each in every copy of the
  unit (OTA, cmfb, vbn sinks, current-limit sense):

  - w=15 l=0.8 (W/L 18.8, the same area): 41.9 mV.
  - w=20 l=0.8, w=15 l=0.6 and w=12 l=0.5 (W/L 25, 16, 9 and 6 um2): 48.1, 48.4 and 47.7 mV.
    Past W/L 25 the tail sits in moderate inversion and its Vdsat barely falls.
  - Kept: w=15 l=0.6 with the input pair at w=3.52 instead of 3.36 (the same length). The
    loop holds gm, so a wider pair needs less overdrive, and the tail keeps 67.7 mV.

Drawn core
----------

- **Magic found 520 metal-1 spacing errors at the diode cascodes** (first DRC of
  layout/otacore.tcl). The script placed the gate bar at w/2, and for the w=3 device Tcl
  took 3/2 as 1, so the bar sat 0.5 um low between the source and drain strips. The pad
  heights now divide by 2.0.
- **200 metal-2 spacing errors beside the vias.** Straps 0.26 um tall met via pads 0.32 and
  0.4 um tall, which left notches narrower than 0.14 um. Straps are now as tall as the pads.
- **n-well spacing of 0.5 um between the loads and the diode** (nwell.2a and hvi.5), two
  wells of the same vdd net drawn by separate generator calls. The script joins them.
- **Metal-1 area of 0.071 um2 on the n cascode's bottom gate pad** (met1.6). The generator's
  pad for a 0.35 um gate is under the minimum area, so the script widens it.
- **The tail kept 42.4 mV at slow, 125 C** (margins bench at the drawn part's code 27). The
  extracted wiring (220 fF on each BP node, 145 fF on each LP node) lowered f0 at code 16 by
  about 3.5 %, so the trimmed part ran more current. The MIM units were first cut only as
  far as Q asked (C2 l=29.1, C1 l=30.55), which left the slow part at code 27. Cutting both
  a further 3 % (C2 l=28.15, C1 l=30.55 to 29.55) brings it to code 25, where the tail keeps
  61.0 mV and Q stays at 2.000 to 2.011.
- **The margins bench first hid that miss.** It picked its code on the schematic core, which
  has no wiring capacitance and trimmed the slow part to code 25 while the drawn part
  shipped at 27. The pick now runs on the extraction and the margins on the schematic at
  that code (vitaltrack.shipped --schematic).
- **The headroom bench measured a core 5 to 6 % off the drawn part** (schematic f0 2.075 MHz
  against 1.9725 MHz extracted, slow, code 25). The schematic core had lost its estimated
  wire loads and kept the MIM units cut for the drawn wiring, so the LP crest at 2 MHz came
  out 6.6 % large. The schematic core of the margin decks now carries the extraction's
  capacitance on its ports (a capacitor to an inner net goes to vss), which puts its f0
  within 0.3 % of the drawn part's (1.9638 against 1.9692 MHz, slow, code 25).
- **The offset-budget tool found no replica device** after the OTA became two halves, because
  its patterns named the devices one level up. They now include the half.

Drawn leaves
------------

- **caparray's bottom plates all came out open** (first LVS, 61 nets against 19). The plate
  offsets divided w=31 by 2 in Tcl, which gives 15, so every bottom-plate stub sat 0.5 um left
  of the generator's metal-4 strip. The script divides by 2.0, as the core's does since its
  own first DRC.
- **caparray DRC**: metal 1 under its minimum area on the bank switches' unused bottom gate
  pads, metal 3 under its minimum area in the via stacks onto the spines, and the first track
  of a channel 1.0 um from the larger bank plates' bottom plates (capm.11 asks 1.34 um). The
  pads are widened, the stacks carry a larger metal-3 pad and the channels start 1.8 um below
  the plate row. Widening the pad then brought the ring's via within 0.125 um of it, so that
  via moved 0.5 um along the ring.
- **c2_c1_ratio read 1.0007 % at fast, 125 C** (caparray's own row, limit 1 %). Every track was
  0.8 um wide and every spine 1.0 um at 2.0 um pitch, which put 41 and 56 fF of wiring on bpp
  and bpn. The signal nets now run 0.5 um tracks and 0.7 um spines at 2.5 um pitch, and only
  vss and the switches' lines stay wide: 0.93 %, then 0.81 % after the resizing below.
- **f0_1mhz_27c read 1.023 MHz at tt** once caparray ran extracted. The off bank's bottom plates
  (12.7 fF each to the substrate) and their tracks put about 150 fF in series with the bank at
  FSEL = 0, against the 30 fF that the schematic's switch junction and wire load gave, so BP
  and LP grew less than twofold at FSEL = 1 (1.955). The bank's units were enlarged by 4.8 %,
  which gave 0.998 to 0.9995 MHz in every Q setting at tt.
- **trim_margin missed at slow, -1.31 %** (``signoff run --only spec`` on e243666, every leaf
  extracted; the other 33 rows met). The trimmed codes had risen to 19 at tt and 27 to 30 at
  slow. Most of the rise came from the extraction: Magic counts the metal 4 that covers each
  MIM top plate against the metal 3 below it (84 aF/um2, 76 fF on a 1.74 pF unit, 4.4 %),
  although the capm plate between them shields it; the kit's deck keeps the MIM layers out of
  the plane order. The rest was real wiring. The top plates are now contacted over a fifth of
  their area (the generator's ccov 20), which leaves 18 fF (1.0 %) of that count and nothing
  of it in silicon, and C2, C1 and the bank were cut by 4.3 %, back to code 17 at tt, with Q
  2.004.
- **pdhold's common-mode holds were shorted together** (first LVS). On the narrow pfets (w=0.42)
  the drain via sat 0.25 um above the strip's centre, where the generator's gate pad begins, so
  each drain met pdb. The narrow holds take both vias at mid-height.
- **reference failed Magic's DRC 88 times** (P+ poly.1a) on the step's 0.5 um segments: the kit's
  generator at its own minimum length draws a 0.34 um body, which KLayout's deck accepts and
  Magic's full rules do not. The short segments are now 0.51 um, and the generator fills each
  half to 5k with the long ones (4.49 to 4.27 um), so the head share stays 52.9 %.
- **The vcmbuf's load resistor rose 2 %** when it was first drawn as ten 43 um segments: each
  segment brings its own heads (437.5 against 428.8 kOhm at tt). The segments are 42.13 um.
- **bias, buffer, vcmbuf**: the schematics' wire-load capacitors made LVS fail (ideal
  elements); a via at a coordinate ending in 0.0025 um came out narrower than its cut, so
  Magic wrote none and the shift net was open; hold-line metal 3 sat under 1.34 um from a MIM
  bottom plate, and a vss via2 under a plate (capm.8). Each was moved or snapped to the grid.
- **erramp**: the guard ring's via sat 0.12 um from a source tie on the short devices (35 metal-1
  spacings), the outer ring's via stack missed the vss column, and the mirror resistors' seven
  folds first extracted 0.8 % short (305.3 against 307.7 um), since a fold's length does not add
  linearly. The gain row first read 104 dB at 3 Hz, on the slope above the 0.4 Hz Miller pole;
  it now reads at 10 mHz with the servo's corner far below.
- **reference**: the script's pattern dropped the "XR" of the resistor names and read no length;
  a new resistor cell was left as the edit cell, so placements went into it; the head pfet's
  fingers sit at 0.48 um, not 0.44, with alternate gate pads top and bottom; the trimb buses
  stopped 5 nm short of the inverters' drains. Each was fixed in the script.
- **The error amplifier's planted fault could not be drawn.** Its pair-width slip (one target
  device at w=46) has no place in the drawn four-finger target pair, whose fingers share one
  width. The fault is now a mirror unit with its source on the other side's resistor, made in
  the schematic and the drawing alike.

Tuning loop and the tail low-pass
---------------------------------

- **Filter tails behind a 420 kOhm low-pass took 21.9 us to settle** (startup bench, slow,
  -40 C, schematic core, the start from Vg at VDD). vgf decayed from VDD with a time constant
  near 4 us: the plates and the tail gates hold about 7.3 pF at rest, at slow and cold the
  resistor sits high, and gates in triode weigh more than at rest. The resistor went to
  251 kOhm, which puts the low-pass's corner at 111 to 115 kHz at fast, -40 C (under the
  125 kHz it must stay below) and the same start at 16.5 us.
- **Power-up then took 19.2 us at slow, -40 C** (startup bench, drawn core), 0.8 us inside the
  limit. Vg overshot to 0.679 V and sat on the current limit from 8 to 14 us, because the
  error amplifier's first stage was near its top and its output device, w=4 l=2, could not
  sink the output source's current. At w=8 it does, and the same start settles in 16.0 us.
- **The loop kept 61.4 deg at fast, -40 C, code 2** (tuneloop, schematic core, filter tails
  already on vgf). The nulling resistor went from 24 to 31 kOhm, which moves the zero below
  the output pole, and the margin rose to 68.7 deg there. 38 kOhm gave 75 deg but was not
  kept, because the zero would sit near the crossover at slow.

Q settings
----------

- **The operating point fell back to ngspice's transient op with the Q logic in place**, and
  the mode set by an alter of QSEL's source was lost: at QSEL = 10 the filter gave Q = 2.1
  (whole IP, tt, schematic). A transient op takes each source's value at t = 0, not its dc.
  The pfet beside the nfet that passes vbp onto the casp lines stalled the gmin steps, and
  vbp is low enough for the nfet alone, so the pfet went. The board now also sets the pwl of
  every static pin that it alters, so a fallback cannot lose a code or a Q setting.
- **Q = 4 came out at 4.65 and Q = 1 at 1.006 with Q = 2 at 2.106** (whole IP, tt, code 16,
  schematic). The OTAs' excess phase takes a fixed 0.045 off 1/Q, which is 9 % of the damping
  at Q = 2 and 18 % at Q = 4, so halving the damping more than doubled Q. A resistor in series
  with each side's C2 adds w0 R C2 to 1/Q and cancels it: with 450 Ohm the three settings
  gave 0.987, 1.972 and 3.996, exactly in ratio, and the MIM units then centre all three.
- **The model's f0 was 1.5 % high at Q = 1** and 0.7 % high at Q = 2 (model bench, tt, drawn
  core). The lead resistor makes BP's conductance grow as the square of frequency, and the
  model held it at its 2 MHz value, so at Q = 1, whose -3 dB edges sit at 1.2 and 3.2 MHz,
  the upper edge saw too little damping. The model now carries the term (R C^2 of C2,
  measured from the loads deck between 1 and 4 MHz), and f0 agrees within 0.12 % in every
  setting.

FSEL bank and power-down
------------------------

- **The FSEL bank's own lead resistor over-damped the 1.00 MHz setting** (whole IP, schematic
  core, tt, 27 C, code 16). The bank first had a 415 Ohm resistor in series, so that with its
  switch it matched C2's 450 Ohm lead. Q at FSEL = 1 fell 3.5 % below FSEL = 0's at Q = 2 and
  5.1 % at Q = 4: the OTAs' excess phase at 1 MHz is less than half of its lift at 2 MHz, and
  C2's own lead already covers it there. Fixed by removing the bank's resistor: on the drawn
  core's extraction Q at FSEL = 1 then sat -0.34 %, -1.07 % and +0.05 % from FSEL = 0's at
  Q = 2, 1 and 4 (tt, 27 C, code 16).
- **The bank's first size left f0 at 0.5045 of its 2.00 MHz value** (extracted core, tt,
  27 C). It had been sized on the schematic core, whose estimated wiring is lighter. Fixed by
  sizing it on the extraction: C2 units w=31 l=33 and C1 w=31 l=34.8 give 0.4999.
- **Power-up took 19.8 us at tt, 27 C, against 13.5 us before the power-down devices**
  (startup bench, schematic). Two switches took their gates from inverters that follow the
  VDD ramp: the pass from the IBIAS diode to the mirror line (an nfet) conducted only once VDD
  passed nbias by a threshold, near 4 us into the 5 us ramp, and an nfet at the string's foot
  left the string at VREF for the first 3 us. Every mirror then started late, together, and
  the loop sat at its current limit until 17 us. Fixed by making the pass a transmission gate
  whose pfet takes the PD pin itself, and by opening the string at its head with a pfet whose
  gate is the PD pin, on from the first moment with VREF's whole drive: 13.5 us again.
- **The wake took 18.2 us at tt, 27 C** (startup bench, schematic), 4.7 us more than a power-up.
  The error amplifier's fold-source gate line, held at VDD in power-down, carries some 30 pF,
  and its 1.3 uA bias sink needed about 10 us to bring it to its working level; until then the
  first stage held Vg near 0.5 V. Three attempts, each at tt, slow, -40 C and 125 C and fast,
  -40 C with nominal passives:

  1. The line held at VSS in power-down, with its bias branch opened at the top so that nothing
     flows: the line then rose as slowly (0.12 to 0.52 V over 15 us), and Vg stayed at VSS.
  2. The bias branch halved (half a fold source with two resistors at 2.6 uA): the wake fell to
     7.4 to 10.7 us, but a power-up rose to 16.6 us at tt, where Vg dipped to 0.2 V while the
     cascode gates came up.
  3. A pfet from the line to VSS with its gate on vps, which conducts only while the line sits
     a threshold above vps: at w=1 l=0.5 it gave 14.9 to 18.8 us; at w=4 l=0.15 the wake took
     7.0 to 14.5 us and a power-up 11.8 to 18.1 us. This is the design. Longer devices, for less
     leakage in power-down, pull the line less far: w=9 and w=24 at l=0.35 left the wake at
     19.6 and 19.2 us at slow, -40 C (res and cap high), and an lvt device at w=8 l=0.35 gave
     8.7 us but drew 2.4 uA in power-down at fast, 125 C and would leak into the bias at rest.
     At w=4 l=0.15 it leaks 4 nA at rest and 0.5 uA in power-down at fast, 125 C, the corner
     that the power-down row prints but does not bound.
- **The power-up took 19.65 us at slow, -40 C** (startup, CI run on 74ae8b2, against 16.03 us
  before). The transmission gate's pfet, w=1 l=0.15 with its gate on the PD pin, is barely on
  with nbias alone at 0.8 V when cold, and its nfet waits for VDD, so the mirrors started late
  again. With the gate replaced by a short in a test it took 15.71 us. An lvt pfet, w=4 l=0.35, in its place gives
  15.73 us, and the whole startup bench there reads 15.75 us for the power-up and 16.2 us for the
  wake.
- **A wake after a long power-down missed 20 us at fast, 125 C** (startup bench on the drawn
  IP, waking from the power-down operating point, ``signoff sim`` before the fix). In
  power-down every device of the error amplifier's first stage was off, and its tails, tail
  drains, fold nodes, mirror, mirror drains and output had no path to a rail. Leakage lifted
  them: at the power-down operating point the tails sat at 1.83 V, the fold nodes at 1.87 V and
  the mirror and the stage's output at 1.86 V. At the wake the tails pulled the pairs' sources
  down by 1.8 V, the pairs' gate capacitance kicked the replica's outputs below VSS, and the
  stage's output, still near VDD, held the output device on and Vg at VSS. Vg and vgf came
  within 1 % only 24.0 and 25.8 us after PD fell (a 30 us transient outside the bench, with the
  schematic error amplifier), and the bench's 22 us windows ended unsettled, with the lock
  ratio at 1.19 (code 16) and 1.51 (code 5), so wake read 1000 us. The bench had woken the IP
  only after 10 us of power-down from a start at 0 V, where those nodes are still near VSS.
  Fixed by ten minimum nfets on PD that hold every first-stage node at VSS. A first cut held
  the fold nodes at VDD, their working side, with pfets: the pairs then carried 12.6 uA in
  power-down at tt, 27 C, where the replica's outputs sit at 0.62 V, so the fold nodes go to
  VSS too. The bench now also wakes from the power-down operating point at every corner and
  temperature, with the bias source on and off, and the wake reads 8.3 us at fast, 125 C and
  15.4 us at worst (slow, -40 C), clean-clone ``.ci/run`` on 993c7b2.

Trim and model
--------------

- **The pick took the farther code at slow** (trim bench, slow, extracted core, as design
  review R3.3 foresaw). f0 at code 16 was 1.6270 MHz, and taking f0 as proportional to k
  chose code 25 (1.9692 MHz, -1.54 %) where code 26 gives 2.0116 MHz (+0.58 %). f0 rises
  2.14 % a code there, not 2.2 %, because the step's error falls as the current rises. The
  procedure now inverts the model's law, which takes 26. At code 26 the slow part's tail
  keeps 51.4 mV at 125 C (margins bench in the CI run on 161fe18), against 61.0 mV at code 25.
- **The model's Q sat 1.7 to 2.2 % high at every corner**, with f0 0.1 to 0.2 % low (model
  bench). The model took OTA2's excess phase from its transadmittance BP to LP alone, which
  also carries the coupling between BP and LP (-18 fF as a cross term of the nodal matrix),
  so it read too much phase. The core deck now drives LP too, and the model takes gm as
  (Y_BL - Y_LB) / 2 and the cross term from their sum. Q now agrees within 0.2 % (tt, 27 C: 2.009 against 2.006).
- **.noise of Vg on the whole IP aborted** with VREF's source as the input: ngspice warned
  that the source has no AC value, and the analysis's operating point then did not
  converge. With the tone source, which has one, it runs. The input source does not enter
  the output density.
- **Two of thirty mismatch samples at slow, -40 C drifted -14.5 % and -21.3 %** (make
  datasheet-plots at 9ffe260, which runs the trim bench's samples at every corner). The
  target tap sits near 1.0 V, and at 1.62 V, slow and cold, both sides of each trim-tree
  switch were near threshold. In those samples the selected path conducted too little to
  hold tp, which sagged 13 mV along the tree (operating point of the sample at code 26:
  tap 1.0038 V, tp 0.9905 V). The pfets of the
  tree are now pfet_01v8_lvt at l=0.35, and the two samples trim to -0.94 % and -1.79 %.
  The specification runs this row at tt only, so CI had not run these samples.

Verification cost and measurement
---------------------------------

- **The common-mode loops printed margins of 424.3 and 419.1 deg** (cmfbloop, CI run on
  423190b: the replica's loop at slow, 125 C, code 26, and at fast, 125 C, code 16). The deck
  read the phase with cph(), which unwraps from the sweep's first point at 10 kHz, and there the
  replica's return ratio lies near -180 deg, so the phase began on the other branch. The row
  takes the least margin, so it read 61.9 deg at fast, 27 C and missed the true least, 59.2 deg
  at fast, 125 C. The margin is now wrapped into (-180, 180] at each unity crossing, from a
  sweep that starts below the dominant pole (loopbench, the same corners, CI run on 268dca8, every leaf extracted: 64.3 and 59.2 deg).
- **The loop bench refused the LP and replica common-mode loops**, whose return ratio is real
  and negative at DC (-1931 and -273 at tt, 27 C): broken at its cmfb output, each loop's
  remaining circuit has a pole in the right half-plane, and the closed loop is stable through
  one encirclement of -1. The first phase reference accepted only 0 deg. A reference is now a
  real return ratio, 0 or 180 deg, with a flat gain.
- **The tuning loop's sweep from 1 Hz was refused**: its phase there is already -67.8 deg
  and its gain falls 0.88 decades a decade, so its dominant pole lies near 0.4 Hz, not near
  100 Hz as the loop's earlier sweep from 100 Hz suggested. Every loop sweep now starts at
  1 mHz, where the tuning loop's gain is 118 dB.
- **Margins at ten points a decade read up to 0.3 deg low** (replica loop, tt, 27 C, code 16, ``signoff sim`` with every leaf extracted:
  73.25 deg against 73.55 at forty points a decade). The unity crossing and the phase there
  were taken on straight lines between points. A cubic through the four points about the
  crossing now gives 73.53 deg at ten points a decade.
- **The port sweep's operating point failed at slow, -40 C** (cmfbloop, code 16, ``signoff sim`` with every leaf extracted): gmin
  stepping, source stepping and the transient op all gave up. The series ports had 1 MOhm in
  the loop at DC where the old deck had a 0 V source. The series ports now have 1 Ohm, and
  only the shunt ports, behind their 1 F blocks, keep 1 MOhm.
- **The reversed-trim fault stopped the trim bench instead of failing f0_27c** (fault check,
  slow and fast at 27 C, every leaf extracted). The picked code's sweep, placed about the model's f0 at that code,
  held the peak but not the lower edge, and the read was refused. A refused read is now
  taken again over four times the model's f0 either way and counted in window_misses, and
  the fault reads 1.2577 and 3.0409 MHz as before.
- **CI took 156.8 CPU-minutes, then 150.7, against 150** (clean-clone ``.ci/run`` on b7bb3e2,
  22 min 45 s, and on f4657f0, 21 min 57 s). The loop benches' port sweeps, the trim bench's
  fewer sweeps and the faults' short rows had left the operating points of the other benches,
  2.5 to 6 s each, as most of the cost. The tuning loop then read its static lock from the
  sweep's own operating point and the loop decks were sourced once (tuneloop 9.8 to 4.7
  minutes), the supply transients ran at a 200 ns step, the modes moved onto the trim bench's
  nominal runs, which had made the same pick at the same corners, and the start-up transients
  took a 100 ns longest step: 138.6 CPU-minutes on 268dca8.
- **The port sweep found no operating point at slow, 27 C once the error amplifier had its
  power-down holds** (cmfbloop, code 16, clean-clone ``.ci/run`` on 4b30f15): dynamic and true
  gmin stepping, source stepping and the transient op all gave up, where the same deck without
  the holds converged. The holds are off at rest; what changed is the path of the iterations.
  Taking out any one hold, or putting a 1e15 or 1e14 Ohm shunt on every node, made the same
  operating point converge, and so did a shunt added after the failure in the same session,
  while a plain second try failed again. An analysis whose operating point fails every homotopy
  now runs once more with rshunt = 1e15 Ohm, then 1e14 Ohm, and fails after that. The shunt
  stays for the rest of the session, and at 1e15 Ohm it draws under 10 pA in all.
- **A mismatch sample's trim read 1.438 MHz at code 16 from a false operating point** (trim
  bench, slow, 27 C, sample 23, clean-clone ``.ci/run`` on 28abf58, which passed). Its operating
  point had fallen back to ngspice's transient op, which printed no error word and ended off the
  loops' lock, so the pick clamped at code 31 and trim_margin counted -1.42 %, for 2.15 % in all.
  A fallback, failed or not, now counts as a failed operating point and takes the same shunts;
  a deck sourced with its own analyses fails at once. Run again alone, the sample read 1.612 MHz
  and code 26, with 10.27 % to the end tap.
- **The wake windows began one sample before PD fell** (startup deck). ngspice's
  floor(10u/50n) gives 199, so the window opened at 9.95 us and every wake read 0.05 us
  long. The start-up bench now takes its windows from times, not sample counts.

Kit
---

- **The process statistics of the poly films draw nothing.** The kit writes the sheet
  parameters as a nominal plus GAUSS(0, relative sigma, 1), and ngspice scales a relative
  sigma by the nominal, here 0. With MC_PR_SWITCH=1 a res_high_po resistor moved only 0.2 %
  over four seeds, from the line width. The process-and-mismatch run therefore draws those
  parameters itself from the kit's sigmas (tools/spread.py).

