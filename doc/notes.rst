Design notes
============

These notes hold the budgets behind the tuning loop, the trim, the headroom and the drawn
core, with the runs that measured them. Every figure is from the schematic (transistors with
junction areas, and estimated wire loads on the blocks that are not drawn) unless it says
otherwise. The offset and trim-range tables run the schematic core, at the commits they
name.

"The corner run" below is ``signoff sim`` of every bench of signoff/vitaltrack.toml at tt,
slow and fast without mismatch samples, on 75f8609 with the drawn core extracted (the tuning
loop again on 6d4dd22, whose deck no longer trips the session's error check).

Since 9e98cc3 every simulation of the vitaltrack configuration runs on ngspice's KLU solver
(.noise on its sparse solver, which alone runs it), and the decks that take an operating point
set reltol=1e-4 and vntol=1e-8: with the defaults an operating point could stop with the tail
low-pass's two ends up to 9 mV apart (design failures, Benches). KLU and the sparse solver give
the same responses to seven digits at tt and at fast, 125 C in every mode, in half the time.
Figures from earlier runs below were taken with the defaults.

Offset budget by block
----------------------

The loop sets gm = k/R_ref through the replica, so every input-referred offset of the replica
and of the error amplifier, divided by the 50 mV step, is an error of gm before trim. We
measure each block's share with the kit's own mismatch, kept on one block at a time.
``tools/spread.py`` writes a copy of the netlist in which every other device carries
mult=1e12. The kit's device models use mult only in the mismatch term, so such a device keeps
its nominal behaviour, and the random draws stay in the order of the full netlist. A kept
device therefore draws exactly what it draws in signoff's sample of the same seed, which we
checked against two of signoff's samples (f0 at code 16 equal to seven digits).

``make offsets`` runs the trim bench's first step (f0 at code 16, tt, 27 C) for seeds 1 to
30 with each block's mismatch alone and with all of it. The spread is the sigma of ln f0.

.. list-table::
   :header-rows: 1

   * - Block
     - First circuit (e01bc2e), %
     - 19f428a, %
     - 24-half core (6d4dd22), %
   * - replica input pair
     - 3.20
     - 1.20
     - 0.75
   * - replica loads and pfet cascodes
     - 4.00
     - 1.45
     - 1.26
   * - replica tail and nfet cascodes
     - 0.56
     - 0.24
     - 0.34
   * - error amplifier pairs
     - 1.58
     - 0.72
     - 0.70
   * - error amplifier fold, tails and bias
     - 2.09
     - 0.52
     - 0.53
   * - refnet ratio
     - 0.23
     - 0.23
     - 0.22
   * - filter OTAs (replica-to-filter tracking)
     - 0.38
     - 0.38
     - 0.51
   * - R_ref, replica cmfb, capacitors, bias, buffers
     - 0.03 or less
     - 0.08 or less
     - 0.09 or less
   * - all devices
     - 5.75
     - 1.97
     - 2.23

On the 24-half core the blocks add to 1.83 % in power against 2.23 % with every device's
mismatch at once, so about a third of the variance comes from blocks acting together through
the common Vg, which this split does not assign. The tail unit at W/L 25 raised the replica
tail's share from 0.24 to 0.34 %, as its higher gm/ID predicts, and the filter OTAs' share rose
from 0.38 to 0.51 % with twice the halves on BP. The replica pair's share fell, since at less
overdrive the same threshold offset moves gm less.

The spread at code 16 in CI rose from 1.74 to 1.98 % sigma when the trim tree's pfets became
pfet_01v8_lvt (1cd3f22). We traced it with ``tools/spread.py --only`` on the schematic at
f7e0e5b, 9ffe260 and 1cd3f22 (seeds 1 to 30): every device's mismatch gave 2.01, 2.01 and
2.11 %, while the reference network's own share stayed at 0.23 %. The replica pair alone,
whose devices are the same in both commits, gave 1.27 % at 9ffe260 and 1.16 % at 1cd3f22, with
each seed's f0 moved (seed 6: 2.0844 against 2.0912 MHz). The kit draws mismatch in netlist
order, and the lvt devices of the tree take another number of draws than the regular ones, so
every device after the reference network drew new values at the same seeds. The rise is
therefore a new set of 30 samples, within the 13 % that a sigma from 30 samples can move, and
not a larger spread of the circuit.

The levers, in the order they were taken (doc/failures.rst has each attempt with its
figures):

- The 100 mV step of the specification halves every input-referred offset, but its
  large-signal error drifts about 360 ppm/K more than the 50 mV step's, beyond what the end
  share of R_S can balance. We kept the 50 mV step.
- Six replica units into R_ref/6 average the replica's offsets by sqrt(6). Each unit costs
  about 20 uA and carries 2 pF a side on op and on, so the replica's common-mode loop keeps
  OTA2's load.
- The error amplifier's pairs went to w=48 l=20 and its tails to six times the area, and its
  fold sources and mirror were degenerated, which cut its share from about 2.2 % to 0.7 %.
- Every OTA's input pair and loads went to twice the area at the same W/L, and the tail unit
  to w=10 l=1.2. The replica's pair and loads are the same cells as the filter's, so that gm
  tracks.

Trim range
----------

The taps are k = 1.027 x 1.022^(code - 16), so k runs from 0.725 (code 0) to 1.423 (code 31),
and a code moves f0 by about 2.14 % (Model, below). Quantisation then leaves f0 within
+-1.1 % at every code.
The range must hold, at 27 C:

.. list-table::
   :header-rows: 1

   * - Cause
     - Share of ln k
   * - corners: the wanted k is 0.803 at fast and 1.287 at slow (trim bench, final signoff run)
     - 0.471
   * - 3 sigma of the offset spread, 2.5 % budget, at each end
     - 0.150
   * - the two films spreading apart at tt (process-and-mismatch run below)
     - covered at tt
   * - 32 codes and half a step beyond each end
     - 0.696

The corners take 0.471 of the 0.696, which leaves 0.112 in ln k at each end, so a corner
part with 3 sigma of a 2.5 % spread still keeps 0.037 (3.7 %) to the end tap. The own row trim_margin holds this on the schematic: the
trim bench prints each sample's distance, in ln k, from the wanted ratio to the nearer end
tap, and the row takes mean - 3 sigma over the 30 mismatch samples at slow and at fast, at
least half a step (1.1 %).

The corners move res_high_po and res_generic_po together, and f0 follows R_generic/R_high^2,
so a part whose films move apart needs more range than its corner shows. The kit states the
films' independent spread (res_high_po sheet 3.5 %, res_generic_po 2.5 %, head resistance
2.5 % sigma), but its process switch draws nothing for them in ngspice (doc/failures.rst,
Kit). ``make process`` therefore draws every parameter that the kit writes as a relative
GAUSS term itself, from the kit's sigma and the sample's seed, while the kit's switches draw
the rest of the process and the mismatch. It runs the trim at 27 C on 64 seeds at tt:

.. list-table::
   :header-rows: 1

   * - Figure (``make process`` at 95213d9 and at 6d4dd22, seeds 1 to 64)
     - 95213d9
     - 6d4dd22 (24-half core)
   * - sigma of f0 at code 16 (process, films and mismatch)
     - 7.34 %
     - 7.47 %
   * - codes picked
     - 9 to 24
     - 4 to 19
   * - clamped samples
     - none
     - none
   * - f0 after trim
     - 1.9775 to 2.0199 MHz
     - 1.9781 to 2.0286 MHz, every sample inside 1.96 to 2.04 MHz
   * - margin to the end tap, mean and sigma
     - 27.8 % and 4.6 %, least 14.8 %
     - 25.7 % and 5.5 %, least 9.4 %, so mean - 3 sigma is 9.3 %

The films' spread is drawn at tt only; at slow and fast the corner cards move both films
together, and trim_margin judges what is left there. ``tools/spread.py`` runs the schematic
core without the drawn core's wiring, whose f0 at code 16 sits 7.1 % above the drawn part's at
tt (2.118 against 1.978 MHz), so its codes sit about 3.3 codes below the drawn part's, and its
least margin, taken at the low end, reads that much too small: on the drawn part the codes run
from about 7 to 22.

Headroom
--------

The nfet stack runs from the tail node, one pair Vgs below VCM, up to the output trough. vbn
is built on a copy of that tail node: a follower from VCM at the pair's length, an I.R step
that grows with the pair's Vdsat, and a regular-Vt diode at the cascode's density, with every
current from an OTA tail unit on Vg. The pair's window then follows the input common mode
and the loop's current instead of two thresholds above ground.

The tail unit is w=15 l=0.6 (W/L 25) in every copy, and the input pair w=3.52 l=5.6. The loop
holds gm, so a wider pair runs at less overdrive, which leaves the tail more room under the
pair's Vgs. At the crossing of slow transistors with low resistors and capacitors, 125 C,
code 16, the tail unit carries 6.0 uA, 2.4 times its nominal current, and it kept 17.1 mV
with the earlier unit (w=10 l=1.2, pair w=3.36). The sizes tried there are in the design
failures (Headroom); the kept pair of sizes leaves 67.7 mV. Once the filter OTAs' tails left
the loop's node, the unit's gate area no longer weighs on the loop's margin: the loop's node
now carries the replica's 36 units at 39 fF each (tt, 27 C, at rest), 1.4 pF, against about
6 pF of the earlier units on every OTA. The unit's current mismatch for its area rises with
its gm/ID; its share of the spread is in the offset table above.

The own rows stack_margins (every tail, pair, cascode and load of the core's OTAs at rest, in
each Q setting, counting the cascodes and loads of a steered-off half out) and lp_crest_pair
and lp_crest_pfet (OTA4's pair and OTA2's pfets with a 100 mVpp differential tone at 2 MHz,
and at Q = 1 at 1.4 MHz, where LP peaks at 2.33 times the input) hold at least 50 mV at every
corner at -40, 27 and 125 C, at code 16 and at the code that the corner trims to. The least
margins in the corner run are 85.3 mV
(stack, nfet cascode at fast, 125 C), 61.6 mV (OTA4's pair at the Q = 1 crest, fast, 125 C)
and 105.4 mV (OTA2's pfets, slow, -40 C).

Tuning loop and the tail low-pass
---------------------------------

The loop's node Vg now drives only the replica's tails, the error amplifier's current-limit
sense and the low-pass (cells/vglp.spice). The filter OTAs' tails and the vbn copies in the
bias cell sit on vgf, behind 251 kOhm of res_high_po and three 1.70 pF MIM plates, which with
1.5 pF of tail gates and the wiring put the corner at 87 kHz at tt (66 to 74 kHz at slow,
101 to 112 kHz at fast; the own row vglp_corner holds it under 125 kHz, f0/2Q at Q = 4 and
1 MHz). Nothing but gates and the resistor's own body hangs on vgf, so no DC current flows
through it: the tuneloop bench reads V(vg) - V(vgf) as under 1 nV at every corner, against
the 26 uV that 0.1 % of gm allows at the steepest d ln gm / d Vg, 1 / (n Ut) (own row
vglp_offset). The kit's models carry no gate leakage, so this reading shows the circuit and
not a leakage figure.

Poles and zero by hand, at tt, 27 C, code 17, from the operating point of the margins deck:

.. list-table::
   :header-rows: 1

   * - Term
     - Values
     - Frequency
   * - dominant, at the first stage's output through Cc = 8.5 pF
     - crossover over the loop's DC gain of 70.4 dB
     - about 100 Hz
   * - output pole at Vg, gm6 / C_vg
     - gm6 82.9 uS (xdrive, w=8), C_vg 1.65 pF (36 replica tail units at 38.9 fF, the
       current-limit sense, 190 fF of wiring)
     - 8.0 MHz
   * - zero, 1 / (2 pi Cc (Rz - 1/gm6))
     - Rz 31 kOhm, 1/gm6 12.1 kOhm
     - 0.99 MHz, left half-plane
   * - pole of Rz with the first stage's output node
     - about 0.2 pF
     - about 26 MHz
   * - replica outputs into R_ref/6 and 12 pF a side
     - 3.3 kOhm
     - 3.9 MHz

At the measured crossover of 0.33 MHz these terms give about 100 deg of margin, where the
tuneloop bench measures 77.6 deg. The estimate leaves about 23 deg of lag unaccounted for:
it carries no pole of the first stage's fold and mirror nodes or of the replica's own path,
and those were not separated. The earlier loop had about 6 pF on Vg with gm6 at 65 uS, an
output pole near 1.7 MHz, and kept 55.7 deg at fast, -40 C.

Measured (tuneloop, both codes, Q = 2 and Q = 1, the corner run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover (kHz)
     - Margin (deg)
     - Low-pass corner (kHz)
   * - tt, -40 / 27 / 125 C
     - 494 to 496 / 332 to 334 / 204 to 206
     - 76.7 to 77.6
     - 89 / 87 / 82
   * - slow
     - 414 to 415 / 281 to 290 / 174 to 178
     - 77.0 to 80.8
     - 74 / 71 to 72 / 66 to 68
   * - fast
     - 527 to 573 / 352 to 387 / 218 to 240
     - 71.7 to 77.0
     - 111 to 112 / 107 to 109 / 101 to 102

Every Q setting puts the same tail gates on the loop's node (none of the filter's), and Q = 1
gives the same margin as Q = 2 to 0.1 deg. Start-up is judged on Vg and on vgf, and at the end
of each window: the worst is 16.97 us (slow, 27 C, code 26, power-up), with no stuck start.

We chose the low-pass over cutting the loop's noise at its source. The model bench's loop
share at tt, 27 C was 190 uV on a 100 mVpp tone against 157 uV of the filter's own noise
before (CI run on 161fe18); the low-pass brings it to 90 uV against 152 uV. The source is
mostly the error amplifier's and the replica's input noise over the 50 mV step, and halving
it would take four times their gm at the same noise density, which is four times their current
or a lower gm/ID and more offset, while the loop's crossover, which the start-up needs, would
stay. The loop's share over the filter's own noise, at Q = 2, is 0.45 to 0.79 at every corner
(own row loop_noise, below 1; the aim of one half is met at slow, 125 C only).

Q settings
----------

QSEL[1:0] is decoded by static CMOS in the core (cells/qsel.spice): two inverters and two
NOR gates give group b (one half of OTA1 and one of OTA3, off at Q = 4) and group c (two halves
of each, on at Q = 1). Each group has three gate lines, set by pass and transmission gates:
its nfet cascodes' gate (vbn or vss), its dump devices' gate (vss or vbn) and its pfet
cascodes' gate (vbp or vdd). A steered-off half keeps its tail current, pair current and the
pair's drain voltage, so the pair's gate capacitance on BP is the same in every setting; its
cmfb side keeps sensing, so each output keeps its weight in the common-mode loop. Every half
draws its current in every setting, so the supply is the same: 270.6 uA at tt, 27 C.

The OTAs' excess phase (1.1 to 1.4 deg at 2 MHz, model bench) takes a fixed 0.045 off 1/Q.
With the damping halved for Q = 4 this lifted Q to 4.65 (schematic, tt). A resistor in series
with each side's C2 adds w0 R C2 to 1/Q; at 450 Ohm (res_high_po w=5.73 l=6.6; the model
bench reads 246 to 388 Ohm of effective lead over the corners) it cancels the lift, so the
damping ratios stay 1/2 and 2 and the MIM units centre all three settings. C2 is four w=31
l=28.05 units a side and C1 one w=31 l=27.15 unit, sized on the 24-half core.

Q and f0 with the code set in Q = 2 at 27 C (qmodes and trim benches, the corner run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Q = 2
     - Q = 1
     - Q = 4
     - f0 at 27 C, Q = 1 / Q = 4 (MHz)
     - drift, Q = 1 and Q = 4
   * - tt
     - 1.985 to 2.000
     - 0.994 to 0.998
     - 4.006 to 4.088
     - 2.0043 / 2.0251
     - -0.59 to +0.15 %
   * - slow
     - 1.940 to 1.960
     - 0.990 to 0.992
     - 3.797 to 3.890
     - 1.9859 / 2.0145
     - -0.68 to +0.20 %
   * - fast
     - 2.029 to 2.041
     - 0.998 to 1.002
     - 4.226 to 4.293
     - 1.9801 / 1.9916
     - -0.67 to +0.07 %

Q = 4 spreads most, 3.80 to 4.29, because the lead resistor follows the film's corner (high at
slow, low at fast) while the excess phase does not. f0 at Q = 1 sits 0.5 to 1 % below Q = 2's
(the upper -3 dB edge sees the lead resistor's loss rising with frequency), and the model
carries this (Model, below).

FSEL bank and power-down
------------------------

**Choice of the means.** f0 = gm / (2 pi sqrt(C_BP C_LP)) halves either with gm or with both
capacitances. Halving gm (R_ref doubled) would leave every OTA at a quarter to a third of its
current, since gm/ID rises as the current falls in moderate inversion: every Vdsat and
headroom of the Headroom section moves, and the step's error, which goes as 1 / Vov^2 (Model),
grows two- to threefold, so the code set at 2.00 MHz would no longer carry to 1.00 MHz (about
1 % at code 16, more at the ends), and noise and HD3 change with it. A second bank of MIM units
switched onto BP and LP keeps gm, the loop, the headroom and the trim law exactly as they are.
Its cost is area: 10,340 um^2 of MIM against the 8,640 um^2 of C2 and C1. The bank is the
design (cells/fbank.spice).

**Bank sizing.** The bank must double each node's whole capacitance, its MIM units plus the
OTAs' and the wiring's, so that f0 halves and C2/C1 (so Q) stays. The model bench reads, on the
drawn core at tt, 27 C, 8.17 pF on BP and 2.15 pF on LP a side. MIM units give about
2.0 fF/um^2 and 0.19 fF/um of edge, so a w=31 unit of length l holds 62.4 l + 11.8 fF: four
units of l=33 give 8.28 pF and one of l=34.8 gives 2.18 pF, each about 1.4 % over its node to
cover the switch's junction and the bank's wiring once the bank is on. Sized first on the
schematic core (l=32.4 and 34.2), the ratio f0(FSEL = 1) / f0(FSEL = 0) read 0.5045 on the
extraction, and 0.4999 at these sizes (whole IP on the drawn core's extraction from `make typical`, tt, 27 C, code 16, Q = 2, sizing runs before 74438e2).
The node's own parasitics are about 13 % of it and follow the MIM corner closely (the model
bench's c_bp reads 9.00 pF at slow and 7.32 pF at fast against 8.14 pF at tt), so the ratio
holds over the corners to a fraction of a percent.

**Switch by hand.** Each unit's bottom plate goes to vss through an nfet_01v8 at l=0.15, gate at
VDD, source at vss and drain within millivolts of it, so it sits in deep triode with its full
drive: R_on = 1 / (un Cox (W/L)(VDD - Vt)). An operating point with 10 mV across it gives, at w=24,
34.4 Ohm at tt, 27 C, 1.8 V and 48.4 Ohm at slow, 125 C, 1.62 V; at w=6, 139 and 196 Ohm. With
w0 = 2 pi x 1.00 MHz, w0 R_on C_b is 2 pi x 1e6 x 48.4 x 8.28 pF = 0.0025 on the C2 bank and
2 pi x 1e6 x 196 x 2.18 pF = 0.0027 on the C1 bank, both within design review R8.2's 0.005, so
each adds at most 0.0014 to 1/Q. No lead resistor is added: the OTAs' excess phase at 1 MHz is
less than half its lift at 2 MHz, and C2's own lead covers it (design failures). Off, each
switch's drain junction (about 11 fF at w=24, with 5 fF of wiring) lies in series with its bank on the 2.00 MHz
nodes; with the power-down holds it moved f0 at code 16 from 1.9783 to 1.9724 MHz at tt, 27 C
(-0.30 %), which the trim takes up.

f0 at 27 C with the code set at 2.00 MHz in Q = 2 (trim and qmodes benches, CI run on 41a50ee,
extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - f0 at 2.00 MHz, Q = 2 (MHz)
     - f0 at 1.00 MHz, Q = 2 / Q = 1 / Q = 4 (MHz)
     - Ratio at Q = 2
   * - tt
     - 17
     - 2.0142
     - 1.0072 / 1.0067 / 1.0072
     - 0.5001
   * - slow
     - 26
     - 2.0010
     - 0.9936 / 0.9922 / 0.9938
     - 0.4966
   * - fast
     - 4
     - 1.9841
     - 1.0005 / 1.0009 / 0.9997
     - 0.5043

The ratio follows the MIM corner by +-0.4 %: the bank is all MIM, while about 13 % of each node
is the OTAs' and the wiring's, which move less. Q at 1.00 MHz stays within -1.7 % and +4.0 % of
its setting's (q_1mhz), the largest at Q = 4, fast, -40 C.

**Power-down.** PD reaches bias, refnet, erramp and pdhold, each with its own inverter:

- bias: the IBIAS pin keeps its reference diode, so its 10 uA, when the chip leaves its source
  on, flows into the diode at the pin's working voltage. The mirror line nbg, which feeds every
  mirror of the IP (the bias cell's, the error amplifier's, vcmbuf's and the buffers'), hangs
  behind a transmission gate from the pin and is held at vss; the pfet cascode gate goes to VDD,
  the nfet cascode gate to VSS and the follower mirror to VDD. The gate's pfet is lvt, with its
  gate on the PD pin and its well on nbias, so that nbias alone turns it on during a power-up
  while VDD is still too low for the nfet (0.8 V at slow, -40 C).
- refnet: a pfet at the string's head, its gate the PD pin itself, so that it conducts from the
  first moment of a power-up with VREF's whole 1.2 V of drive (0.44 kOhm at tt, 0.78 kOhm at
  slow, -40 C, 0.3 % of the 239 kOhm string; k is a ratio of the string and does not move).
- erramp: every pfet bias gate to VDD, every nfet bias gate to VSS, and every node of the first
  stage (the tails and their drains, the fold nodes, the mirror and its drains, the stage's
  output) to VSS through ten minimum nfets on PD. The fold nodes go to VSS rather than to VDD,
  their working side, because the replica's outputs are left to leakage (0.62 V at tt, 27 C),
  and a pair between a fold node at VDD and a held tail then conducts 12.6 uA.
- pdhold: Vg, BP, the outputs and VCM to VSS, the three common-mode lines to VDD, so that no
  follower or load conducts. vgf is not held: it reaches VSS through the low-pass, and a hold
  there would leak onto a node whose DC level must equal Vg's (vglp_offset).

The other blocks' internal nodes between off devices are left to leakage, which sets them
anywhere from VSS to about 1.4 V (the replica's and LP's outputs, the core's isolated wells,
vcmbuf's first stage; the power-down operating point at tt, 27 C). The startup bench wakes the
IP from that operating point, where every node has settled as after a power-down of any length,
and after 10 us of power-down from a start at 0 V, where those nodes are still near VSS.

The wake is a new start of every loop from those rails. Held at VDD, the error amplifier's
fold-source gate line (about 30 pF of gate) would take its 1.3 uA sink some 10 us to bring down;
a pfet from that line to VSS whose gate is vps, the error amplifier's own pfet bias, conducts
only while the line sits a threshold above vps and so pulls it down at once at the wake. At rest
the two lines are within 20 mV of each other and the pfet is off (4 nA at fast, 125 C, against
the line's 1.6 uA). It is short (l=0.15) for a low threshold, so in power-down, with the whole
supply across it, it leaks about 0.5 uA at fast, 125 C, most of the power-down current there.
The design failures record the attempts that led to it.

Drawn core
----------

The four filter OTAs, the six replica units and the Q setting's logic are drawn as one core by
``layout/otacore.tcl`` (``make gds``), from the kit's own device generators. Every OTA is made
of halves that share only the OTA's ports: OTA2, OTA4 and the replica units are two halves
each (cells/ota.spice), and OTA1 and OTA3 are four single halves. A half is one column,
22.5 um wide and 74.3 um tall, holding from the bottom: the three tail units (two for the
pair, one for its common-mode side), the two nfet cascodes with their dump devices, the input
pair and the common-mode sense pair in isolated p-wells, the two pfet cascodes in their own
n-wells, the four load fingers (n p p n) and the common-mode diode, and the diode's cascode.
Each cascode and its dump device are one two-finger device that shares the low node's strip.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - columns
     - 24 halves and a dummy column at each end, 585 um in all
   * - devices
     - 19 a half, 456 in the halves, 32 in the Q logic and 38 shorted dummies
   * - order, left to right
     - x1c x3c x2a x4a x5a ... x10a x1b x3a, then x3b x1a x10b ... x5b x4b x2b x3d x1d
   * - distance from the centre
     - x3a and x3b 11 um, x1a and x1b 34 um, replica halves 56 to 169 um, x4 191 um,
       x2 214 um, x3c and x3d 236 um, x1c and x1d 259 um
   * - half pitch
     - 22.5 um, set by the deep n-well (16.2 um) and its 6.3 um spacing
   * - pfet n-well to deep n-well
     - 4.5 um
   * - port-net channel
     - 22 metal-2 tracks at 0.8 um pitch above the row
   * - Q logic
     - 25.6 um wide, beyond the right dummy
   * - area (signoff figure otacore.area_um2)
     - 59161 um2

Every OTA has its halves at mirrored places about the centre, so its centroid, and that of
its pair, loads and tails, is the core's centre, and a linear gradient in either direction
cancels to first order in each OTA and between the replica and the filter. This holds for
OTA1 and OTA3 in every Q setting, since the halves that the setting switches together are
mirrored pairs: x1a with x1b and x1c with x1d, and the same in OTA3. At Q = 4 only x1a and x3a
drive their outputs, so they sit next to the centre, where a gradient moves them least.
Inside a half the pair's two fingers share one source strip 5.9 um wide, and the mirror image
in the other half places them the other way round, so the pair is cross-coupled across the
core. The load fingers are n p p n inside each half. A dummy column at each end holds the
same devices shorted to vss or vdd, so every matched row ends in a dummy.

Every device carries its generator's guard ring: a p-tap ring for the nfets, tied to vss or
to the isolated p-well's own body, and an n-tap ring in every pfet's own n-well, tied to the
device's body. The two isolated p-wells of a half sit in one deep n-well whose n-well ring
and divider are tied to vdd. A p-tap ring around the whole core is the one substrate tie and
meets the vss bus at both ends. Metal 1 stays on the devices, metal 2 runs across (straps and
the vss, vg, vgf, vbn, vcm, vbp and vdd buses), and every net of a half has one metal-3
column. The port nets leave each half on metal 3 and meet their tracks above the row. Each
differential pair runs on adjacent tracks, and the mirror symmetry gives both sides the same
vias.

The tail gate and the three cascode gate lines (casn, casp and dump) have metal-3 columns of
their own, and the core sets them half by half. The tail column takes a via onto the vgf bus
in a filter half and onto the vg bus in a replica half. In a half that always drives, the
gate-line columns take vias onto the vbn and vbp buses and onto the cascodes' vss strap. In
groups b and c they run up to their own tracks (casn_b to dump_c), which continue to the Q
logic. The logic's nfets and pfets stand in two stacks of 3.2 um rows, with the net columns
on either side of the stacks. The pfet rows sit 1.55 um above the nfet rows, so that the
straps that reach the columns between the stacks from both sides never meet.

The extraction (``signoff extract``, capacitance only) adds 310 fF to bpp and 294 fF to bpn,
of which 52 fF lies between them, 161 fF and 160 fF to lpp and lpn (43 fF between them),
305 fF and 301 fF to op and on (46 fF between them), 170 fF to vg and 208 fF to vgf. The
wiring totals 6303 fF (signoff figure otacore.wiring_fF). We sized the MIM units for this core
(Q settings, above): the trimmed codes are 17 (tt), 26 (slow) and 4 (fast) and Q = 2 lies
between 1.940 and 2.041 over the corners and temperatures (trim bench, the corner run).

Drawn leaves
------------

Every other leaf is drawn by its own script in ``layout/`` (``make gds`` builds them all, ``make
block BLOCK=NAME`` one), from the kit's device generators, with the drawing primitives, the
row blocks' pins, the outer guard ring and the GDS output shared through ``layout/draw.tcl``.
Each has its own configuration, ``signoff/NAME.toml``, which includes the locked corners
(blocks.limits.toml) and holds one row on the block alone, from a short deck in
``benches/blocks``. ipcore holds nothing but these leaves, otacore and the estimated wires
between them. C2, C1, the FSEL bank, the replica's load and the tail low-pass are one leaf,
caparray, and the string and R_ref are one leaf, reference (refnet and rref as its schematic's
two subcircuits), so that R_ref's segments can sit among the step's.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row
     - Limit
     - Worst (CI on 423190b, extracted)
   * - caparray
     - 103337
     - 1653
     - C2/C1 a side against the plates alone
     - at most 1 %
     - 0.81 % (fast, -40 C)
   * - reference
     - 48273
     - 2470
     - k at code 16
     - 0.971 to 1.135
     - 0.9827 (tt, -40 C) to 1.1230 (slow, 125 C)
   * - erramp
     - 48004
     - 4284
     - open-loop DC gain
     - at least 80 dB
     - 113.4 dB (fast, 125 C)
   * - bias
     - 3706
     - 317
     - least window of an OTA's stack on vbn and vbp
     - at least 50 mV
     - 115.4 mV (slow, 125 C)
   * - vcmbuf
     - 11085
     - 528
     - VCM pin against the midpoint, 100 pF and 0 to 1 uA
     - at most 10 mV
     - 4.6 mV (slow, 125 C)
   * - buffer
     - 1357
     - 150
     - -3 dB bandwidth into the 5 pF pads
     - at least 10 MHz
     - 10.30 MHz (slow, 125 C)
   * - pdhold
     - 461
     - 24
     - VCM held in power-down under 1 uA
     - at most 10 mV
     - 3.9 mV (slow, 125 C)

The areas and wiring are signoff's figures (capacitance extraction only). Every block passes
Magic's full rules and KLayout's deck, and LVS.

**caparray.** The plates stand in a 6 x 7 array on a 34.5 um column pitch. The inner 4 x 5
holds C2 (A, B), C1 (a, b) and the bank (P, N on BP, p, n on LP):

.. code-block:: text

   G O Q O Q O G
   D A P B N A D
   O B P a p N D
   D N n b P B Q
   D A N B P A D
   D Q O Q O Q G

Each C2 and C2-bank group is point-symmetric about the array's centre, so its centroid is the
centre; C1 and its bank unit, one plate a side, sit at the centre as mirrored pairs, so the
two sides see opposite gradients and the differential C2/C1 keeps none to first order. Each
bank group stands beside the units it doubles. The ring holds the replica's twelve units (O,
Q), mirrored the same way, the low-pass plates (G) and seven dummies (D), so that every inner
plate has plates on all four sides. Each plate's top stub and bottom-plate strip drop on metal
4 to a channel of metal-3 tracks under its row, and the tracks run to metal-4 spines, the p
side's on the left and the n side's on the right. The bank switches (five single fingers a
side, under the first and last columns) work at the bottom plates, and the lead resistors and
the low-pass's two 265 um legs stand beyond the spines.

Magic's extraction counts the metal 4 that covers a MIM top plate against the metal 3 under it,
although the capm plate between them shields it in silicon (the kit's deck keeps the MIM layers
out of the plane order): 76 fF on a 31 x 28 um unit with the generator's full contact cover, 4.4
% of the unit. The top plates are contacted over a fifth of their area (ccov 20), which leaves
18 fF (1.0 %) of that count on each unit in every extracted run. With the array extracted, C2,
C1 and the bank were sized again: C2 l=26.84 (1.69 pF), C1 l=25.98 (1.63 pF), the C2 bank
l=33.3 (2.09 pF) and the C1 bank l=35.12 (2.20 pF), all w=31, which brings the trimmed code
back to 17 at tt with Q = 2.004 (trim bench, tt, 27 C). The bank must also make up for the off
bank's bottom plates, whose 150 fF to the substrate sits in series with it at FSEL = 0.

**reference.** R_ref's four segments and the step's columns share one row of res_high_po
w=5.73 at a 6.73 um pitch, in the order Rp1, four step columns, Rp2, eight step columns, Rn1,
four step columns, Rn2, so that both have their centroid at the row's centre; each step column
is 30.56 um tall, with its own contacts on every segment, so the heads that set the
temperature balance are drawn as the schematic has them. The tap string's res_generic_po
(w=4, 5.0 um pitch) flanks it: the base in 24 series segments (12 a side), then the taps
alternating left and right, so that k at every code keeps its centroid on the row's centre,
with shorted dummies at both ends. The switch tree (five levels, 62 transmission gates) and
the trim inverters stand below the row, and the script reads every resistor length from the
generated schematic.

**erramp.** The two input pairs stand in three isolated p-wells in one deep n-well, o | t | o:
the op/on pair as two w=24 units, one in each outer well, and the tp/tn pair as four units in
the middle well, fingers a b | c d d c | b a, so that all four centroids are the row's centre.
The eight tail units and the diode form a 3 x 3 grid (o t o / t d t / o t o), the fold sources
nine w=32 units (x y y x r x y y x) and the mirror four w=4 units (x y y x). The six fold
resistors stand side by side with the reference's four around xdegx and xdegy. The mirror's
two 71 kOhm resistors, each one seven-fold snake, stand side by side rather than
common-centroid, since units in series would add heads and move the temperature coefficient.
The five compensation plates stand above the output stage, with the nulling resistor beside
the output source. The ten power-down holds stand at the right ends of the first and third
nfet rows. The degeneration resistors are drawn at w=2.85 (l=174.74) and w=1.41
(l=307.69), the same resistance as the schematic's w=3 and w=2 within 0.01 %.

**bias, vcmbuf, buffer, pdhold.** Each is a row of devices under a channel of metal-2 tracks.
In bias the two tail units on vg share the middle strip and the pfet mirror pair is eight 2 um
fingers, drains 1, 7 and 3, 5; in vcmbuf the input pair is eight 4 um fingers (0, 1, 6, 7 and 2
to 5) and the load pfets seven slots (drive, quiet, diode, drive, mirror, dummy, drive), with
the four hold plates beside the output stage; in buffer the two 60 um followers stand mirrored
19.2 um either side of the centre, each in its own p-well, and the sinks are one
common-centroid device of eight 2 um fingers. pdhold holds its seven nfets and four pfets in
two rows with the drains on metal-3 columns to the ports.

gm against temperature
----------------------

The gmtemp bench runs the tuning loop alone (refnet, the six replica units, R_ref and the
error amplifier) and a probe OTA on the loop's Vg, with its outputs held at a buffered copy of
vcm. At tt and code 16 (signoff sim gmtemp at 95213d9) the probe's gm moves -0.39 % at -40 C and
-0.08 % at 125 C. The whole filter's f0 at tt, trimmed to code 17, moves -0.50 % and -0.12 %
(trim bench, final signoff run). The earlier gap, -2.1 % of gm against -0.38 % of f0, came
from the bench: its probe returned its common-mode current into the reference string through
the vcm node, which moved the step and the target. What is left between gm and f0 is the
temperature dependence of the node capacitances and of the OTAs' finite gain and excess
phase, which the model carries (next section).

Model
-----

``vitaltrack/model.py`` holds the equations and ``vitaltrack/modelbench.py`` (the model
bench) measures their parameters. Every quantity is of one side of the differential
half-circuit, so an OTA's gm is both its differential and its half-circuit
transconductance, and a capacitance is the one a side.

**gm from the loop.** The six replica units see the step V_S and drive R_ref, whose two
ends also see the units' own differential output resistance r_out. Each unit delivers
+-G(V_S) V_S / 2 at its outputs, so at lock

    V(op, on) = 6 G(V_S) V_S / 2 (R_ref || r_out) = k V_S,

and G(V_S) = k / R with R = 3 (R_ref || r_out), 19.9 kOhm at nominal. The filter OTAs sit at
the same Vg with no input, so their gm is the slope at zero of the same transfer curve:

    gm = (k / R) (1 + eps),   eps = gm(0) V_S / (2 I(V_S)) - 1,

where I(v) is a unit's half-circuit output current for a differential input v. eps is the
step's large-signal error. For a pair in moderate inversion it falls as 1 / Vov^2, about as
1 / gm^2 at a fixed process, so it is largest cold and on fast parts.

**Biquad.** With Y_BP = s C_BP + G_BP + gm (the damping OTA's input is its own output),
Y_LP = s C_LP + G_LP and a cross term C_x of the nodal matrix between BP and LP, the node
equations are

    Y_BP V_BP + (gm - s C_x) V_LP = gm V_IN
    -(gm + s C_x) V_BP + Y_LP V_LP = 0,

so V_BP / V_IN = gm Y_LP / D with D = Y_BP Y_LP + gm^2 - s^2 C_x^2. C_x is the coupling from
BP to LP of the same side less that to the other side, and reads -18 fF on the drawn core, so
the coupling across the sides outweighs. Each gm carries its excess
phase as a delay, gm e^(-s tau), and the output buffer is one pole into its pads. With
G = tau = C_x = 0, D = 0 gives f0 = gm / (2 pi sqrt(C_BP C_LP)) and Q = sqrt(C_BP / C_LP).
A finite OTA gain A0 = gm / g_o raises f0 by about 1 / (2 A0), about 0.01 % here,
and the delay raises Q by about 2 Q w0 tau, about 8 % at 1.1 degrees. The model finds f0 and
Q on its response exactly as the benches do on the transistors' (geometric mean of the
-3 dB edges), over the same frequency points.

**Q settings and the lead resistor.** OTA1 and OTA3 are D units of gm, D = 1 at Q = 2, 2 at
Q = 1 and 1/2 at Q = 4, so Y_BP holds D gm and OTA1 drives D gm V_IN. C2 sits behind its lead
resistor R, so BP's load is s C2 / (1 + s R C2), about s C2 - s^2 R C2^2: a conductance that
grows as w^2 R C2^2. The model carries that term (lead) beside the node's capacitance and
conductance, which are read at 2 MHz, because at Q = 1 the -3 dB edges sit at 1.2 and 3.2 MHz,
where the loss differs by a factor of seven. Without it the model's f0 was 1.5 % high at
Q = 1 (design failures, Q settings).

**Parameters.** The model bench runs one ngspice session at the corner and temperature of
the run. It first takes the production pick on the whole IP at 27 C and its f0 and Q at the
shipped code and the run's temperature (the reference). The block decks of
``benches/model`` then run at that code:

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - refnet
     - k = V(T+, T-) / V(S+, S-) at the code, V_S and VCM
   * - rref
     - R_ref at the loop's output swing
   * - core (the extracted core on its own bias, ports held about VCM)
     - Vg from G(V_S) = k / R by a sweep and secant steps; eps from the replica's current at
       the step and its slope at zero (a fifth-order fit over +-30 mV); the transfer curve
       I(v) over +-250 mV for HD3; the nodal matrix of BP and LP from two AC drives, which
       gives gm(jw) = (Y_BL - Y_LB) / 2, tau, C_x, the core's capacitance and conductance on
       each node and g_o; d ln G / d Vg; OTA2's input-referred noise from .noise with LP freed
   * - loads (buffers, pads and ipcore's MIM and wiring capacitors and lead resistors on BP and LP)
     - the loads' admittance on BP and LP, the lead term from BP's conductance between 1 and
       4 MHz, the buffer's gain, pole and output noise

The capacitances are read at 2 MHz. The loads deck takes its capacitor lines from
cells/ipcore.spice as they stand, so a change of the MIM units reaches the model.

**Trim law.** With eps proportional to 1 / f0^2 for a part, f0 at another code follows from
f0 at code 16 as

    f0(c) = f0(16) (k(c) / k(16)) (1 + eps(c)) / (1 + eps(16)),   eps(c) = eps(16) (f0(16) / f0(c))^2,

which a fixed point solves in a few rounds. f0 then rises by ln r (1 - 2 eps) a code in ln f0,
about 2 % less than the tap ratio at eps = 1 %, so a pick that takes f0 proportional to k
lands 0.4 % off after nine codes (design review R3.3). eps(16) at 27 C is taken from the
model bench at slow and fast (1.172 % at f0(16) = 1.6268 MHz and 0.800 % at 2.5589 MHz, with
f0(16) from the trim bench, ``signoff sim`` on 75f8609, the 24-half core with the tail unit at
W/L 25; the earlier core gave 1.076 % and 0.729 %) and interpolated in ln f0(16) between them. ``vitaltrack.trim`` inverts this law by bisection
and takes, of the two codes around the solution, the one whose law f0 is nearer 2.00 MHz.

**gm error from offset.** Every input-referred offset sigma_i of the loop is an error of the
step or the target, so before trim sigma(gm) / gm = sqrt(sum sigma_i^2) / V_S. The bench takes
each block's share of the offset table above as an offset at the 50 mV step with which it was
measured, and divides by the step of the run. At 27 C this gives 2.14 %, against 1.97 %
measured with every device's mismatch at once, since the blocks are not quite independent
through the common Vg. Two of the shares (filter tracking, capacitors) are not loop offsets
but are kept so that the sum covers the whole spread.

**Output noise.** An OTA's input-referred differential noise, of density e_n^2 (V^2/Hz), acts
as a current gm e_n / 2 a side at its output node. OTA1, OTA3 and OTA4 inject into BP, through Y_LP / D,
and OTA2 into LP, through -(gm - s C_x) / D, so the differential output density is

    S_out = |H_buf|^2 |gm|^2 e_n^2 (3 |Y_LP / D|^2 + |(gm - s C_x) / D|^2) + S_buf,

integrated from 1 kHz to 100 MHz. At f0 each of OTA1, OTA3 and OTA4 reaches the output at
unity gain. No resistor sits in the signal path. R_ref, the reference string, the replica and
the error amplifier all act through Vg, which every OTA shares, so at rest their noise is
common-mode. With a tone, a relative gm noise d(t) makes every OTA current gm (1 + d) times its
input, so d injects d times the tone's OTA currents at BP and LP, and each modulation
frequency fm leaves sidebands at f0 +- fm through the node equations. For slow d this is a
phase of 2Q radians per unit of d, and the sidebands fall off beyond the half-bandwidth
f0 / 2Q (to 2 % at 3 MHz). The bench takes the noise of vgf, the filter OTAs' tail node
behind the low-pass, from .noise on the whole IP up to 10 MHz, turns it into relative gm noise
with d ln G / d Vg of the replica, and prints the noise that it puts on a 100 mVpp tone at f0,
in each Q setting, beside the filter's own output noise in that setting.

**HD3.** The tone is set for 100 mVpp differential at the output, at the model's f0. The
fundamental phasor at each OTA's input follows from the linear solution (OTA2 and OTA3 see
BP, OTA4 sees LP, about twice BP, and OTA1 sees the input). Each OTA's third-harmonic current
is the Fourier term c3(A) e^(j3 phi) of the replica's measured transfer curve driven by
2 A cos theta, and these currents go into the node equations at 3 f0 (OTA1, the inverted
OTA3 and OTA4 at BP, OTA2 at LP). OTA4, at twice the swing, gives most of it.

The model bench's figures at Q = 2 (the corner run; extracted core for the transistors):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Code
     - f0, transistors (MHz)
     - f0, model (MHz)
     - Error (%)
     - Q, transistors
     - Q, model
     - eps (%)
     - HD3 (dBc)
     - Noise (uV rms)
     - Loop noise on the tone (uV rms)
   * - tt, -40 C
     - 17
     - 2.0113
     - 2.0100
     - -0.07
     - 2.000
     - 2.006
     - 2.23
     - -43.4
     - 130
     - 88
   * - tt, 27 C
     - 17
     - 2.0202
     - 2.0182
     - -0.10
     - 1.993
     - 1.998
     - 0.99
     - -50.0
     - 152
     - 90
   * - tt, 125 C
     - 17
     - 2.0164
     - 2.0141
     - -0.11
     - 1.985
     - 1.989
     - 0.38
     - -57.9
     - 182
     - 94
   * - slow, -40 C
     - 26
     - 1.9946
     - 1.9927
     - -0.09
     - 1.960
     - 1.967
     - 1.77
     - -44.9
     - 124
     - 77
   * - slow, 27 C
     - 26
     - 2.0068
     - 2.0048
     - -0.10
     - 1.952
     - 1.958
     - 0.75
     - -51.9
     - 146
     - 77
   * - slow, 125 C
     - 26
     - 2.0042
     - 2.0027
     - -0.07
     - 1.940
     - 1.946
     - 0.27
     - -60.6
     - 174
     - 78
   * - fast, -40 C
     - 4
     - 1.9859
     - 1.9855
     - -0.02
     - 2.040
     - 2.046
     - 2.90
     - -41.8
     - 136
     - 108
   * - fast, 27 C
     - 4
     - 1.9900
     - 1.9889
     - -0.06
     - 2.035
     - 2.039
     - 1.35
     - -47.8
     - 159
     - 114
   * - fast, 125 C
     - 4
     - 1.9845
     - 1.9827
     - -0.09
     - 2.029
     - 2.032
     - 0.57
     - -54.9
     - 190
     - 121

At Q = 1 and Q = 4, in the same runs:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - f0 error at Q = 1 / Q = 4 (%)
     - Q = 1, transistors / model
     - Q = 4, transistors / model
     - Q = 1: own / loop noise (uV)
     - Q = 4: own / loop noise (uV)
   * - tt, -40 C
     - -0.09 / -0.07
     - 0.994 / 0.996
     - 4.088 / 4.107
     - 107 / 46
     - 173 / 168
   * - tt, 27 C
     - -0.12 / -0.09
     - 0.995 / 0.997
     - 4.051 / 4.066
     - 125 / 46
     - 201 / 172
   * - tt, 125 C
     - -0.13 / -0.11
     - 0.998 / 0.999
     - 4.006 / 4.017
     - 149 / 48
     - 240 / 180
   * - slow, -40 C
     - -0.14 / -0.09
     - 0.990 / 0.993
     - 3.890 / 3.911
     - 103 / 40
     - 162 / 145
   * - slow, 27 C
     - -0.14 / -0.09
     - 0.990 / 0.993
     - 3.852 / 3.867
     - 120 / 40
     - 189 / 144
   * - slow, 125 C
     - -0.11 / -0.07
     - 0.992 / 0.995
     - 3.797 / 3.808
     - 144 / 40
     - 225 / 147
   * - fast, -40 C
     - -0.03 / -0.02
     - 0.998 / 0.999
     - 4.293 / 4.313
     - 111 / 56
     - 185 / 207
   * - fast, 27 C
     - -0.06 / -0.06
     - 0.999 / 1.000
     - 4.265 / 4.279
     - 129 / 58
     - 215 / 219
   * - fast, 125 C
     - -0.09 / -0.09
     - 1.002 / 1.003
     - 4.226 / 4.236
     - 154 / 61
     - 256 / 235

The model sits 0.02 to 0.14 % below the transistors at every point and in every setting,
against the specification's +-1 %. HD3 is worst cold, where the loop's overdrive is lowest,
and reaches -41.8 dBc at fast, -40 C: the wider pair runs at less overdrive than before (-43.4
dBc there in the CI run on 161fe18). The loop's gm noise on a full-scale tone is 0.45 to 0.79
of the filter's own output noise at Q = 2. At Q = 4 it is 0.90 to 1.04 of it (the phase moves
by 2Q times the gm noise, while the filter's own noise rises less), and at Q = 1 about 0.4.

At FSEL = 1 the model reads its parameters at 1.00 MHz (the core's nodal matrix, the loads with
the bank switched on, the lead term between 0.5 and 2 MHz) and finds f0 and Q from the same node
equations. Its figures, from the CI run on 41a50ee (model bench, every corner and temperature,
extracted core for the transistors):

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - f0 at 1.00 MHz, transistors (MHz), Q = 2
     - f0 error at Q = 2 / Q = 1 / Q = 4 (%)
     - Q = 2, transistors / model
     - Q = 4, transistors / model
     - HD3, Q = 2 (dBc)
     - Q = 2: own / loop noise (uV)
   * - tt, -40 C
     - 1.0026
     - +0.01 / +0.02 / -0.00
     - 1.994 / 1.996
     - 4.083 / 4.092
     - -43.3
     - 100 / 82
   * - tt, 27 C
     - 1.0072
     - -0.02 / -0.00 / -0.03
     - 1.989 / 1.991
     - 4.062 / 4.069
     - -49.9
     - 117 / 85
   * - tt, 125 C
     - 1.0065
     - -0.04 / -0.01 / -0.06
     - 1.983 / 1.984
     - 4.031 / 4.035
     - -57.7
     - 141 / 90
   * - slow, -40 C
     - 0.9871
     - -0.01 / +0.01 / -0.02
     - 1.980 / 1.983
     - 4.015 / 4.023
     - -44.9
     - 96 / 74
   * - slow, 27 C
     - 0.9936
     - -0.02 / +0.01 / -0.03
     - 1.974 / 1.976
     - 3.989 / 3.995
     - -51.9
     - 113 / 74
   * - slow, 125 C
     - 0.9937
     - +0.01 / +0.04 / -0.01
     - 1.966 / 1.967
     - 3.950 / 3.954
     - -60.5
     - 136 / 76
   * - fast, -40 C
     - 0.9984
     - +0.04 / +0.06 / +0.04
     - 2.008 / 2.010
     - 4.160 / 4.168
     - -41.6
     - 104 / 98
   * - fast, 27 C
     - 1.0005
     - +0.01 / +0.03 / +0.00
     - 2.003 / 2.005
     - 4.136 / 4.142
     - -47.6
     - 121 / 104
   * - fast, 125 C
     - 0.9987
     - -0.02 / +0.01 / -0.03
     - 1.997 / 1.998
     - 4.107 / 4.112
     - -54.6
     - 146 / 112

The model sits within 0.06 % of the transistors in every Q setting at 1.00 MHz. The loop's share
of the noise on a full-scale tone is a larger part of the filter's own at 1.00 MHz (0.72 at Q = 2
at tt, 27 C, against 0.59 at 2.00 MHz, and 1.02 at Q = 4), because the loop's share stays about
the same (85 against 90 uV rms) while the filter's own noise falls as its capacitance doubles (117
against 152 uV rms); the loop_noise row is written for Q = 2 at 2.00 MHz and holds there.
The model's block decks draw their own mismatch in a mismatch run, in another order than the
whole IP's, so the model is held against the transistors on nominal parts only.

Crossings
---------

Each block's shortest bench ran once, outside CI, with ``make crossings``
(benches/crossings/crossings.toml) at -40, 27 and 125 C and at code 16 and the trimmed code,
at four crossings of the specification's ranges: ss at 1.62 V with typical passives
(ss_cold), ff at 1.62 V with res and cap low (ff_hot_low), ss at 1.62 V with res and cap low
(ss_passives_low) and ff at 1.98 V with res and cap high (ff_passives_high). The rows are
the project's own bars, applied there. The table is from the run on 6d4dd22 (drawn core, the
24-half core with the tail low-pass and the Q settings); the benches print every Q setting
that they run in CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the crossings
     - Where
   * - pm_tuning, loop_margin
     - 71.1 deg
     - ss_passives_low, -40 C
   * - pm_cmfb
     - 59.4 deg
     - ff_passives_high, -40 C
   * - startup, no_stuck_start
     - 16.0 us, no stuck start
     - ss_cold, 27 C
   * - ota_gain
     - 62.6 dB
     - ss_passives_low, 125 C
   * - stack_margins
     - 60.6 mV (nfet cascode)
     - ff_passives_high, 125 C
   * - lp_crest_pair
     - missed: 45.2 mV at the Q = 1 crest (53.0 mV at Q = 2)
     - ss_passives_low, 125 C, code 4
   * - lp_crest_pfet
     - 93.7 mV
     - ss_passives_low, 125 C
   * - vglp_corner
     - 116.8 kHz
     - ss_passives_low, -40 C

Every block keeps working at the crossings. The tail's miss of the earlier run (17.1 mV at
ss_passives_low, 125 C, code 16, at 9ffe260) is mended by the tail unit at W/L 25 and the
wider pair, which leave it 67.7 mV. The one miss left is OTA4's pair at the Q = 1 crest, which
swings 116 mV differential at LP where the Q = 2 crest swings 102 mV; it stands in the pending
list. In the first pass of this run three cmfbloop runs at ff_hot_low ended killed (exit
status -9) while five other runs loaded the machine, and were run again alone.

Mode matrix
-----------

``make modes`` ran once on 41a50ee, alone on the machine after the CI run of the same commit,
at tt, slow and fast and at -40, 27 and 125 C, with the code picked in Q = 2 at 2.00 MHz and
27 C as the shipped-code benches pick it. Its rows are the specification's and the project's
bars applied in those settings. Every run gave its figures. The parts:

- QSEL held at 01 (Q = 1) and at 10 (Q = 4) from power-up: the common-mode loops, start-up and
  wake, the LP crest, the supply and the selectivity (cmfbloop, startup, headroom, supply, job);
- FSEL = 1 from power-up in every Q setting: the common-mode loops (cmfbloop, whose first pass
  runs every loop in that mode); FSEL = 1 at Q = 2: start-up and wake (startup);
- the mode-change transient at every corner and temperature (modechange);
- f0 and Q in every mode at -40, 0, 27, 85 and 125 C (qmodes).

The tuning loop, the margins at rest and the OTA gain are not in it: their benches run every Q
setting themselves in CI, and FSEL does not reach the loop, the OTAs' bias or their DC gain.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - common-mode loops, every loop, Q = 1 and Q = 4
     - 60.6 deg
     - fast, -40 C, Q = 1
   * - common-mode loops, the bench with FSEL = 1 from power-up in every Q (its later settings
       return to FSEL = 0 for the BP loop at Q = 1 and Q = 4)
     - 60.9 deg
     - fast, -40 C, Q = 1
   * - start-up, no stuck start, Q = 1 and Q = 4
     - 15.85 us, 0 stuck
     - tt, -40 C, Q = 1
   * - start-up at FSEL = 1
     - 15.8 us, 0 stuck
     - slow, -40 C
   * - wake, Q = 1 and Q = 4 / FSEL = 1
     - 16.2 / 16.2 us
     - slow, -40 C
   * - LP crest, OTA4's pair / OTA2's pfets, Q = 1 and Q = 4
     - 61.6 / 106.6 mV
     - fast, 125 C / slow, -40 C
   * - supply current at tt, 27 C, Q = 1 and Q = 4
     - 270.5 and 270.6 uA, as at Q = 2
     - tt
   * - supply current in power-down, Q = 1 and Q = 4
     - 0.56 uA
     - fast, 125 C
   * - IBIAS pin in power-down, source on
     - 0.709 to 0.798 V
     - fast, 125 C / slow, -40 C
   * - mode change, loops left stuck
     - 0 in 9 runs (27 judged segments)
     - every corner and temperature
   * - mode change, tone settled after QSEL / FSEL / PD up / wake
     - 2.0 / 7.0 / 1.0 / 23.5 us
     - fast, -40 C / fast, 27 C / every / slow, -40 C
   * - selectivity, 2 MHz over 0.5 and 8 MHz, code 16, Q = 1 / Q = 4
     - 8.4 / 15.2 dB
     - slow, -40 C / fast, 27 C
   * - Q at Q = 1 / Q = 4, -40 to 125 C (qmodes)
     - 0.990 to 1.002 / 3.798 to 4.294
     - slow, -40 C / fast, -40 C
   * - f0 at 27 C at Q = 1 and Q = 4; drift, -40 to 125 C
     - 1.9743 to 2.0192 MHz; -0.69 to +0.19 %
     - fast; fast, 125 C
   * - f0 at 27 C at FSEL = 1, every Q; drift, -40 to 125 C
     - 0.9922 to 1.0072 MHz; -0.66 to +0.23 %
     - slow; slow, -40 C
   * - Q at FSEL = 1 over the setting's own
     - 0.983 to 1.040
     - slow; fast, -40 C, Q = 4

The selectivity row is written for Q = 2; at Q = 1 the filter is wider by design, and the
figure is recorded, not judged. The supply row judged at slow and fast here reads 190.6 and
476.3 uA, which the specification does not bound.

Verification cost
-----------------

A clean clone's ``.ci/run`` must fit 150 CPU-minutes and 30 minutes on 8 cores, so that it
also lands on a two-core machine, with every row, corner, temperature and mismatch sample
still run on the same netlists. Timed in one ngspice session on the extracted IP at tt,
27 C, the cost is the operating point, not the sweep:

- a whole-IP operating point takes 2.4 s at tt and 3 to 6 s at the corners and with
  mismatch, about 1,700 to 2,600 Newton iterations of ngspice's dynamic gmin stepping, and
  every ``ac``, ``sp``, ``tran`` and ``noise`` pays its own;
- an AC point costs about 2 ms, so 107 points add 0.2 s to the operating point's 2.4 s;
- an ``sp`` point costs about 2 ms a port, so six ports over 120 points add about 1.7 s;
- sourcing a deck takes about 2 s, mostly subcircuit expansion, and ``alterparam`` with
  ``reset`` 0.6 s;
- ``noopiter``, ``rshunt``, fixed gmin steps and source stepping made the operating point no
  faster, and source stepping landed on lock ratios 3 to 6 % off (a wrong solution), so
  ngspice's default stays.

The benches therefore run fewer analyses rather than sparser ones:

- cmfbloop and tuneloop break each loop with two ports, one in series from the driver's
  output to the load's gates and one from the driver's output to ground behind a 1 F block,
  and one ``sp`` sweep gives the open-circuit impedances of every port, from which
  Middlebrook's voltage and current ratios follow with the other breaks closed. One operating
  point serves every loop of a setting, where the double injection took two a loop, and the
  tuning loop's static lock is read from that sweep's operating point (``keepopinfo``). The
  deck is sourced once and the code set on the trim pins.
- The trim bench sweeps only what a row reads: a mismatch sample at 27 C only the code-16
  sweep of its pick (trim_margin), one at -40 or 125 C the pick and its code at that
  temperature (f0_mismatch), and the nominal part the neighbours only at 27 C
  (pick_nearest). The nominal runs also read every other mode on their own pick, which the
  qmodes bench used to repeat at the same corners and temperatures.
- The start-up windows end 2 us after the 20 us limit, each judged against the operating
  point at its code, so the transients run 130 us a code where they ran 220 us, with the
  solver's longest step at 100 ns and the judgement on the 50 ns grid.
- The headroom transients end after 6 tone periods (Q = 2) or 3 (Q = 1) and two reading
  periods, which must agree within 0.1 mV, where they ran 12 us; margins and ota set QSEL
  on the pins without a reset, and ota reads Vg from its first sweep's operating point.
- The supply transients run at a 200 ns step, since no tone runs; the currents are means
  over 10 us of a settled part.
- The model bench reads Vg from its first sweep's operating point.
- Each fault redraws only its patched leaf and fails a row of a short bench at one corner:
  the error amplifier's fault model_f0_typical (one model run at tt, 27 C, where model_f0
  reruns nine), the QSEL fault q_mode1_typical and the FSEL bank fault f0_1mhz_typical (one
  trim run each).

Once a part is picked, every f0 sweep spans half to twice the model's f0 at its code, which
holds Q = 1's edges with the drift and the model's error, and a response whose peak or edge
falls outside is refused there and read again over a quarter to four times the model's f0,
counted in the bench's window_misses. The reversed-trim fault needs that second look, since
its part lands 37 % from the model. No nominal run needed it.

Cost by bench, in minutes of run time summed over each bench's runs, from the run folders of
three clean-clone CI runs: 275b222 (the figures that the review read), 423190b (the same
circuits and benches, documents only changed) and 268dca8 (this work). Each run's time is its
wall time under that CI run's own load of eight parallel runs, which moves a bench by up to a
third between runs even where nothing changed (modechange, job).

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 40

   * - Bench
     - Runs
     - 275b222 (review)
     - 423190b
     - 268dca8
     - Change
   * - trim
     - 135
     - 53
     - 38.4
     - 43.2
     - samples sweep only what their row reads; the nominal runs also read the other modes
   * - qmodes
     - -
     - 24
     - 15.7
     - 0.0
     - folded into the trim bench
   * - cmfbloop
     - 9
     - 36
     - 22.7
     - 10.4
     - one port sweep a setting for every loop, the deck sourced once
   * - headroom
     - 9
     - 24
     - 16.2
     - 9.8
     - two periods read after 6 or 3, no reset
   * - model
     - 12
     - 21
     - 16.7
     - 15.9
     - Vg from the first sweep's operating point
   * - startup
     - 9
     - 19
     - 11.3
     - 11.9
     - windows against operating points, 130 of 220 us a code, 100 ns longest step
   * - tuneloop
     - 9
     - 18
     - 10.5
     - 6.0
     - one port sweep a setting, the static lock from its operating point
   * - ota
     - 9
     - 10
     - 6.9
     - 7.1
     - QSEL on the pins, Vg from the first sweep
   * - margins
     - 9
     - 8
     - 7.8
     - 9.1
     - QSEL on the pins, no reset
   * - job
     - 3
     - 6
     - 3.9
     - 4.7
     - unchanged
   * - supply
     - 10
     - 6
     - 3.2
     - 2.2
     - 200 ns step
   * - modechange
     - 2
     - 5
     - 3.0
     - 5.0
     - unchanged
   * - spec runs, summed
     - 216
     - 230
     - 156.4
     - 125.3
     - every row, corner, temperature and sample still run

Wall time by phase, from the same folders and ``/usr/bin/time`` round ``.ci/run``:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Phase
     - 423190b
     - 268dca8
   * - set-up, unit tests, every leaf's GDS
     - 8 s
     - 8 s
   * - eight block configurations, beside vitaltrack's spec check
     - done at 62 s
     - done at 61 s
   * - vitaltrack's spec check
     - 1,269 s
     - 1,078 s
   * - vitaltrack's fault check
     - 855 s
     - 235 s
   * - whole run, wall
     - 35 min 33 s
     - 22 min 2 s
   * - whole run, CPU (user and system)
     - 187 CPU-minutes
     - 139 CPU-minutes (8,053 s and 266 s)

The fault check's longest fault is now the reversed trim tree (233 s), whose row f0_27c reruns
the trim bench's three nominal runs at 27 C one after another; the others take 37 to 116 s, and
each build redraws one leaf in 1 to 2 s. On two cores the run's 139 CPU-minutes need about 70
minutes, within the 120 at which a landing fails.

The error amplifier's power-down holds added four transients a run to the startup bench, the
wakes from the power-down operating point. Their CI run (993c7b2, 38 min 51 s of wall time and
265 CPU-minutes on 8 cores) ran on a slower machine: the seven benches unchanged since 268dca8
took 203 minutes summed against 101.5, a factor of 2.0. The startup bench took 26.5 minutes,
13.3 at the earlier machine's speed against 11.9, and the whole run would take about 132
CPU-minutes there. On two cores of the slower machine it would need about 133 minutes, past the
120 at which a landing fails. Two analyses of the run fell back past gmin and source stepping and
ran again on the 1e15 Ohm shunt: cmfbloop at slow, 27 C, code 16, and the trim bench's sample 23
at slow, 27 C.

Against 268dca8 the holds moved pm_tuning from 70.93 to 70.45 deg and pm_cmfb from 59.16 to
58.82 deg, both at their worst corners, through the wiring that the drawn holds add to the first
stage's nodes. f0_mismatch moved from -2.36 to -2.43 % and trim_margin from 4.96 to 5.95 %: the
ten added devices take mismatch draws of their own, which moves the draws of every device after
them, and no run separated that from the holds' own effect. The wake, now also from the
power-down operating point, reads 15.4 us where it read 16.2 us, startup 16.15 us where it read
16.2 us, and idd_pd 2.58 nA where it read 2.51 nA, the holds' own leakage. Every other row is
within its resolution of 268dca8's figure.

Every row's worst figure before and after (every leaf extracted; the margin and headroom rows on
the schematic core, the model rows from the model), with the largest move between the two runs over
the values that both runs printed at the same corner and temperature:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 12 26

   * - Row
     - 423190b
     - 268dca8
     - Where (268dca8)
     - Largest move
     - Cause
   * - f0_27c
     - 1.9941 MHz
     - 1.994 MHz
     - slow temp=27
     - 0.000121
     - as f0_drift
   * - f0_drift
     - -0.6153 %
     - -0.6069 %
     - slow temp=-40
     - 0.0084
     - sweep points placed about the model f0 (grid of 100 a decade)
   * - f0_mismatch
     - -2.3602 %
     - -2.3623 %
     - tt temp=125, 3sigma of 30 samples
     - 0.00659
     - as f0_drift
   * - q_factor
     - 2.0476
     - 2.0475
     - fast temp=-40
     - 0.00051
     - as f0_drift
   * - pm_tuning
     - 70.907 deg
     - 70.927 deg
     - fast temp=-40
     - 0.0196
     - ten points a decade with a cubic at the crossing, where twenty were read on straight lines
   * - pm_cmfb
     - 61.941 deg
     - 59.16 deg
     - fast temp=125
     - 0.16 (see cause)
     - two readings on the wrong branch before (424.26 and 419.10 deg); the other 124 within 0.16 deg
   * - startup
     - 16.2 us
     - 16.2 us
     - slow temp=-40
     - 0.05
     - start-up windows at a 100 ns longest step, judged on the 50 ns grid
   * - idd
     - 264.82 uA
     - 264.82 uA
     - tt
     - 0
     - unchanged
   * - ota_gain
     - 64.635 dB
     - 64.635 dB
     - slow temp=125
     - 0
     - unchanged
   * - function_tt
     - 17.092 dB
     - 17.092 dB
     - tt
     - 0
     - unchanged
   * - function
     - 12.584 dB
     - 12.584 dB
     - slow
     - 0
     - unchanged
   * - model_f0
     - 0.4584 %
     - 0.4575 %
     - fast temp=-40
     - 0.0115
     - as f0_drift
   * - drift_stretch
     - -0.6153 %
     - -0.6069 %
     - slow temp=-40
     - 0.0084
     - as f0_drift
   * - hd3_stretch
     - -44.95 dBc
     - -44.95 dBc
     - slow
     - 0
     - unchanged
   * - no_stuck_start
     - 0
     - 0
     - tt temp=-40
     - 0
     - unchanged
   * - trim_margin
     - 4.9615 %
     - 4.9615 %
     - slow temp=27, 3sigma of 30 samples
     - 0
     - unchanged
   * - pick_nearest
     - 0
     - 0
     - tt temp=27
     - 0
     - unchanged
   * - stack_margins
     - 83.028 mV
     - 83.028 mV
     - slow temp=125
     - 0
     - unchanged
   * - lp_crest_pair
     - 55.036 mV
     - 55.038 mV
     - slow temp=125
     - 0.0153
     - headroom read over two whole periods after 6 or 3, where over 8 to 12 us
   * - lp_crest_pfet
     - 106.6 mV
     - 106.59 mV
     - slow temp=-40
     - 0.017
     - as lp_crest_pair
   * - loop_margin
     - 70.907 deg
     - 70.927 deg
     - fast temp=-40
     - 0.0196
     - as pm_tuning
   * - vglp_corner
     - 1.0999e+05 Hz
     - 1.0998e+05 Hz
     - fast temp=-40
     - 14.5
     - ten sweep points a decade, the corner fitted as a single pole, where forty were interpolated
   * - vglp_offset
     - 5.54e-08 uV
     - 5.54e-08 uV
     - tt temp=125
     - 3.89e-10
     - an operating point read from the sweep, picovolts
   * - loop_noise
     - 0.6314
     - 0.6314
     - fast
     - 0
     - unchanged
   * - q_mode1
     - 0.99471
     - 0.99466
     - slow temp=-40
     - 5e-05
     - as f0_drift
   * - q_mode4
     - 4.3273
     - 4.3315
     - fast temp=-40
     - 0.00518
     - as f0_drift
   * - f0_qmodes
     - 1.9693 MHz
     - 1.9694 MHz
     - slow temp=27
     - 0.000166
     - as f0_drift
   * - drift_qmodes
     - -0.6901 %
     - -0.6846 %
     - slow temp=-40
     - 0.0095
     - as f0_drift
   * - f0_1mhz_27c
     - 1.0148 MHz
     - 1.0148 MHz
     - fast temp=27
     - 8.2e-05
     - as f0_drift
   * - f0_1mhz_drift
     - -0.6649 %
     - -0.6797 %
     - slow temp=-40
     - 0.0148
     - as f0_drift
   * - q_1mhz
     - 1.0422
     - 1.0424
     - fast temp=-40
     - 0.00109
     - as f0_drift
   * - model_f0_1mhz
     - -0.1051 %
     - -0.1102 %
     - tt temp=125
     - 0.0102
     - as f0_drift
   * - idd_pd
     - 0.0025096 uA
     - 0.0025079 uA
     - tt
     - 1.69e-06
     - supply transient at a 200 ns step
   * - ibias_pd
     - 0.7983 V
     - 0.7983 V
     - slow temp=-40
     - 0
     - unchanged
   * - wake
     - 16.3 us
     - 16.2 us
     - slow temp=-40
     - 0.1
     - as start-up; the old windows also began one sample before PD fell
   * - mode_change_stuck
     - 0
     - 0
     - slow
     - 0
     - unchanged
   * - model_f0_typical
     - (none)
     - 0.3421 %
     - tt temp=27
     - new row
     - fault target, the typical part alone
   * - q_mode1_typical
     - (none)
     - 0.99943
     - tt temp=27
     - new row
     - fault target, the typical part alone
   * - f0_1mhz_typical
     - (none)
     - 1.0025 MHz
     - tt temp=27
     - new row
     - fault target, the typical part alone

Every move but pm_cmfb's lies within the resolution of the measurement that changed. f0 reads
the -3 dB edges by straight lines between sweep points, and the points now sit about the
model's f0 rather than on a fixed grid, which moves f0 and the figures taken from it by about 0.01 % and Q by up to 0.005.
The two pm_cmfb values that moved by 360 deg are the wrap slips that the old deck printed.
