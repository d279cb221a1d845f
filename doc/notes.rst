Design notes
============

These notes hold the budgets behind the tuning loop, the trim, the headroom and the drawn
core, with the runs that measured them. Every figure is from the schematic (transistors with
junction areas, and estimated wire loads on the blocks that are not drawn) unless it says
otherwise. The offset, trim-range and crossings tables were measured before the core was
drawn, at the commits they name.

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
     - Now (19f428a), %
   * - replica input pair
     - 3.20
     - 1.20
   * - replica loads and pfet cascodes
     - 4.00
     - 1.45
   * - replica tail and nfet cascodes
     - 0.56
     - 0.24
   * - error amplifier pairs
     - 1.58
     - 0.72
   * - error amplifier fold, tails and bias
     - 2.09
     - 0.52
   * - refnet ratio
     - 0.23
     - 0.23
   * - filter OTAs (replica-to-filter tracking)
     - 0.38
     - 0.38
   * - R_ref, replica cmfb, capacitors, bias, buffers
     - 0.03 or less
     - 0.08 or less
   * - all devices
     - 5.75
     - 1.97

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

   * - Figure (``make process`` at 95213d9, seeds 1 to 64)
     - Value
   * - sigma of f0 at code 16 (process, films and mismatch)
     - 7.34 %
   * - codes picked
     - 9 to 24
   * - clamped samples
     - none
   * - f0 after trim
     - 1.9775 to 2.0199 MHz, every sample inside 1.96 to 2.04 MHz
   * - margin to the end tap, mean and sigma
     - 27.8 % and 4.6 %, least 14.8 %, so mean - 3 sigma is 13.9 %

The films' spread is drawn at tt only; at slow and fast the corner cards move both films
together, and trim_margin judges what is left there. This run predates the drawn core and
was not repeated. ``tools/spread.py`` runs the schematic core without the drawn core's wiring,
whose f0 at a code sits about 6 % above the drawn part's, so on the present circuit its codes
would sit about 2.6 codes low and its margin to the top tap would read that much too large.

Headroom
--------

The nfet stack runs from the tail node, one pair Vgs below VCM, up to the output trough. vbn
is built on a copy of that tail node: a follower from VCM at the pair's length, an I.R step
that grows with the pair's Vdsat, and a regular-Vt diode at the cascode's density, with every
current from an OTA tail unit on Vg. The pair's window then follows the input common mode
and the loop's current instead of two thresholds above ground. The tail unit is w=10 l=1.2,
short enough to keep the tail out of triode at slow, 125 C at the trimmed code, where the OTA
current is 1.5 times that of code 16.

The own rows stack_margins (every tail, pair, cascode and load of the ten OTAs at rest) and
lp_crest_pair and lp_crest_pfet (OTA4's pair and OTA2's pfets with a 100 mVpp differential
tone at 2 MHz) hold at least 50 mV at every corner at -40, 27 and 125 C, at code 16 and at the
code that the corner trims to.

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
wiring totals 6303 fF (signoff figure otacore.wiring_fF). The MIM units were sized on the
20-half core, which added about 220 fF to each BP node and 145 fF to each LP node: C2 is
four w=31 l=28.15 units a side and C1 one w=31 l=29.55 unit, which centred Q at 2.000 to
2.011 at 27 C and brought the trimmed codes to 16 (tt), 25 (slow) and 4 (fast) (trim bench
at the three corners on that extracted core, ``signoff sim`` with no mismatch, with f0 taken
as proportional to k). The model's law, which the procedure inverts, took code 26 at slow,
the nearer to 2.00 MHz. The trim bench has not been run on the 24-half core, whose BP nodes
carry about 80 fF more a side.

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
   * - loads (buffers, pads and ipcore's MIM and wiring capacitors on BP and LP)
     - the loads' admittance on BP and LP, the buffer's gain, pole and output noise

The capacitances are read at 2 MHz. The loads deck takes its capacitor lines from
cells/ipcore.spice as they stand, so a change of the MIM units reaches the model.

**Trim law.** With eps proportional to 1 / f0^2 for a part, f0 at another code follows from
f0 at code 16 as

    f0(c) = f0(16) (k(c) / k(16)) (1 + eps(c)) / (1 + eps(16)),   eps(c) = eps(16) (f0(16) / f0(c))^2,

which a fixed point solves in a few rounds. f0 then rises by ln r (1 - 2 eps) a code in ln f0,
about 2 % less than the tap ratio at eps = 1 %, so a pick that takes f0 proportional to k
lands 0.4 % off after nine codes (design review R3.3). eps(16) at 27 C is taken from the
model bench at slow and fast (1.076 % at f0(16) = 1.627 MHz and 0.729 % at 2.577 MHz, from
``signoff sim`` before the vbn step and the trim tree's pfets were last resized; the CI run on
161fe18 gives 1.0745 % and 0.7292 %) and
interpolated in ln f0(16) between them. ``vitaltrack.trim`` inverts this law by bisection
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
f0 / 2Q (to 2 % at 3 MHz). The bench takes Vg's noise from .noise on the whole IP up to
10 MHz, turns it into relative gm noise with d ln G / d Vg of the replica, and prints the
noise that it puts on a 100 mVpp tone at f0.

**HD3.** The tone is set for 100 mVpp differential at the output, at the model's f0. The
fundamental phasor at each OTA's input follows from the linear solution (OTA2 and OTA3 see
BP, OTA4 sees LP, about twice BP, and OTA1 sees the input). Each OTA's third-harmonic current
is the Fourier term c3(A) e^(j3 phi) of the replica's measured transfer curve driven by
2 A cos theta, and these currents go into the node equations at 3 f0 (OTA1, the inverted
OTA3 and OTA4 at BP, OTA2 at LP). OTA4, at twice the swing, gives most of it.

The model bench's figures at the three corners (CI run on 161fe18, signoff run; ``make
datasheet-plots`` at 1cd3f22 printed the same; extracted core for the transistors):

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
     - 16
     - 1.9751
     - 1.9718
     - -0.16
     - 2.008
     - 2.012
     - 2.13
     - -44.9
     - 134
     - 195
   * - tt, 27 C
     - 16
     - 1.9847
     - 1.9810
     - -0.18
     - 2.006
     - 2.009
     - 0.94
     - -51.5
     - 157
     - 190
   * - tt, 125 C
     - 16
     - 1.9819
     - 1.9780
     - -0.19
     - 2.004
     - 2.006
     - 0.37
     - -59.5
     - 188
     - 180
   * - slow, -40 C
     - 26
     - 1.9982
     - 1.9944
     - -0.19
     - 2.003
     - 2.007
     - 1.62
     - -46.8
     - 129
     - 177
   * - slow, 27 C
     - 26
     - 2.0116
     - 2.0082
     - -0.17
     - 2.000
     - 2.002
     - 0.68
     - -53.9
     - 151
     - 170
   * - slow, 125 C
     - 26
     - 2.0096
     - 2.0077
     - -0.09
     - 1.996
     - 1.997
     - 0.24
     - -63.0
     - 182
     - 154
   * - fast, -40 C
     - 4
     - 1.9946
     - 1.9920
     - -0.13
     - 2.013
     - 2.017
     - 2.70
     - -43.4
     - 139
     - 220
   * - fast, 27 C
     - 4
     - 1.9999
     - 1.9968
     - -0.16
     - 2.011
     - 2.014
     - 1.24
     - -49.6
     - 163
     - 218
   * - fast, 125 C
     - 4
     - 1.9955
     - 1.9916
     - -0.20
     - 2.010
     - 2.013
     - 0.52
     - -56.9
     - 195
     - 209

The model sits 0.09 to 0.20 % below the transistors at every point, against the
specification's +-1 %. We have not traced that residual further. HD3 is worst cold, where the
loop's overdrive is lowest, as the step's error also shows, and stays below -43 dBc. The loop's gm noise puts about as much noise on a full-scale tone at
f0 as the filter's own output noise. The model's block decks draw their own mismatch in a
mismatch run, in another order than the whole IP's, so the model is held against the
transistors on nominal parts only.

Crossings
---------

Each block's shortest bench ran once, outside CI, with ``make crossings``
(benches/crossings/crossings.toml) at -40, 27 and 125 C and at code 16 and the trimmed code,
at four crossings of the specification's ranges: ss at 1.62 V with typical passives
(ss_cold), ff at 1.62 V with res and cap low (ff_hot_low), ss at 1.62 V with res and cap low
(ss_passives_low) and ff at 1.98 V with res and cap high (ff_passives_high). The rows are
the project's own bars, applied there. The table is from the run at 9ffe260 (drawn core, the
model's pick, the resized vbn step).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the crossings
     - Where
   * - pm_tuning
     - 59.1 deg
     - ff_hot_low, -40 C
   * - pm_cmfb
     - 63.9 deg
     - ss_passives_low, -40 C
   * - startup, no_stuck_start
     - 17.5 us, no stuck start
     - ss_passives_low, -40 C
   * - ota_gain
     - 61.6 dB
     - ss_passives_low, 125 C
   * - lp_crest_pair
     - 56.9 mV
     - ss_passives_low, 125 C, code 3
   * - lp_crest_pfet
     - 85.1 mV
     - ss_passives_low, 125 C, code 16
   * - stack_margins
     - missed: 17.1 mV (tail)
     - ss_passives_low, 125 C, code 16

Every block keeps working at the crossings. The one miss is of the 50 mV headroom rule, not
of a specification row, and stands in the pending list. With res low on slow transistors,
code 16 asks for more gm than that part's own code (3, where the tail keeps 130 mV), so the
tail runs short at 125 C. Such a part runs at code 16 only in the production sweep, at 27 C,
where its tail keeps 108 mV.

The run at 0f7c8c1, before the vbn step was resized, also missed at ff_passives_high, 125 C,
code 26, where the nfet cascode kept 45.2 mV, and left OTA4's pair 50.8 mV at the LP crest at
ss_passives_low, 125 C. The I.R step now falls faster with the current and its fixed part is
higher (design failures, Headroom, three attempts), which leaves the cascode 57.6 mV and the
pair 56.9 mV.
