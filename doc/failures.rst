Design failures
===============

Each failure met while designing, with its cause and the fix. The runs named are schematic
simulations at the corner given.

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
