# vitaltrack

vitaltrack is a 2.00 MHz, Q = 2 band-pass filter macro for an inductive-position sensor
chip, in SKY130 1.8 V devices, for -40 to 125 C and 1.62 to 1.98 V. It is a fully
differential gm-C biquad whose transconductance is held by a master-slave loop, with a
5-bit trim set once in production.

## Design

Four identical telescopic OTAs form a two-integrator loop. The damped integrator carries
8 pF a side and the other 2 pF a side, so f0 = gm/(2π · 4 pF) and Q = 2. Each OTA has an
nfet_01v8_lvt input pair on an nfet tail, nfet cascodes and cascoded pfet_01v8 loads, and
its own differential-difference common-mode loop that holds the outputs at VCM. Each OTA is
built as two halves that share only its ports, so that the halves can be drawn at mirrored
places in the core, and each half carries the common-mode amplifier's side for one output.

Six more OTA units, the replica, see a fixed 50 mV step taken from the reference string
and drive R_ref (2 × 19.9 kΩ / 6 of res_high_po), so that their offsets average. A
two-stage error amplifier compares the replica's output with a target tap of the same
string and moves the common tail gate Vg until the two are equal. This sets gm = k/R_ref
in each replica unit and, through Vg, in every filter OTA. The trim picks the target tap,
k = 1.027 × 1.022^(code − 16), so the taps are 2.2 % apart, and f0 moves about 2.14 % a
code because the step's error falls as the current rises.

The loop's own node Vg drives only the replica's tails. The filter OTAs' tails take Vg
through a low-pass outside the loop (251 kΩ of res_high_po into three MIM plates and the tail
gates, 111 to 115 kHz at fast, -40 C, lower elsewhere), so the loop keeps its crossover and its
margin, and its noise reaches the signal only within the low-pass. No DC current flows through
the resistor.

QSEL[1:0] sets Q to 2 (00 and 11), 1 (01) or 4 (10). OTA3, the damping, is four single halves,
of which one drives BP at Q = 4, two at Q = 2 and four at Q = 1, and OTA1 follows it so that
the gain at f0 stays near 0 dB. A half that the setting turns off keeps its current: a dump
cascode takes it to VDD and its own cascodes close, so BP keeps the same capacitance in every
setting. A 450 Ω resistor in series with each side's C2 cancels the OTAs' excess phase, which
would otherwise lift Q more as the damping falls, so the three settings keep their ratios.
The decode is static CMOS inside the core.

FSEL sets f0 to 2.00 MHz (0) or 1.00 MHz (1) with the same Q in every QSEL setting and the same
trim code. At FSEL = 1 a second bank of MIM units (in cells/caparray.spice) doubles each node's whole
capacitance, its own units plus the OTAs' and the wiring's, so f0 halves while gm, the loop, the
headroom and the trim law stay as they are (halving gm instead would have moved every current
and headroom and the step's error, and the code set at 2 MHz would no longer carry exactly; the
design notes give the comparison). Each bank unit's bottom plate goes to vss through an nfet
switch, which works at 0 V with its full gate drive: 48 Ω at most on the 8 pF bank and 196 Ω on
the 2 pF bank, so ω0 R_on C_b stays at or below 0.0026. Off, the switch's junction in series
with the bank is all that the 2.00 MHz nodes see.

PD powers the IP down. The IBIAS current then flows on into the reference diode, so the pin
keeps its working voltage, while a transmission gate opens the line from it to every mirror
and holds that line at vss. Every pfet bias gate goes to VDD and every nfet bias gate to VSS,
the reference string opens at its head (a pfet whose gate is the PD pin itself), every node of
the error amplifier's first stage, Vg, BP, the outputs and VCM are held at VSS and the
common-mode lines at VDD. The other blocks' nodes between off devices, such as the
replica's and LP's outputs and the core's isolated wells, are left to leakage, which sets them
between VSS and about 1.4 V. The wake is a new start of every loop from those rails, and it
meets its 20 µs after a power-down of any length; a pfet in the error amplifier brings the
fold sources' 30 pF gate line down from VDD at once, which the 1.3 µA bias sink alone would
take some 10 µs to do.

The step is taken across res_high_po and the target across res_generic_po. The share of
head resistance in the step resistor sets the temperature coefficient of k, and we chose
it (53 %, from `tools/refnet.py`) from the trim bench's drift, so that f0 stays flat from
-40 to 125 C. The nfet cascode gate vbn is built on a copy of the OTA tail node, so the
input pair's window follows the input common mode and the loop's current. The design
notes (`doc/notes.rst`) give the offset budget by block, the trim range, the headroom and
the crossings, each with the run that measured it.

```
                 +--------------------------- otacore ----------------------------+
  INP/INN ------>| OTA1 --+-- BP --+--> OTA2 --+-- LP                             |
                 |        |  8 pF  |           |  2 pF                           |
                 |        +<- OTA3 (damping)   |                                 |
                 |        +<------- OTA4 <-----+                                 |--> buffer --> OUTP/OUTN
                 |                                                               |
                 |  S+/S- --> OTA5..10 (replica) --> op/on -- R_ref, 12 pF a side|
  QSEL0/1 ------>|  qsel: damping halves of OTA1 and OTA3                        |
                 +-------------^--------------^-----------------|----------------+
                       vgf (filter tails)     | Vg (replica tails)
                               +-- low-pass <-+                 |
  VREF --> reference: S+/S-, T+/T- (TRIM0..4) --> erramp <------+
           VCM midpoint --> vcmbuf --> VCM pin
  IBIAS --> bias: vbp, vbn from VCM and Vg; nbg, the gated line to every mirror
  FSEL  --> caparray: a second C2 and C1 on BP and LP, switched at the grounded plate
  PD    --> bias, reference, erramp, pdhold: mirrors, string, bias gates and signal nodes to their rails
```

| cell | contents |
|---|---|
| ota | telescopic OTA, two otahalf cells that share only the ports |
| otahalf | half an OTA: two tail units, one finger of each input, the cascodes and their dump devices, four load fingers and one cmfb side |
| cmfb | one side of the differential-difference pair against VCM, with its diode that drives the load gates |
| otacore | the four filter OTAs (OTA1 and OTA3 as four single halves each), the six replica units and the Q decode, drawn as one core (`layout/otacore.tcl`) |
| qsel | QSEL decode and the switched cascode gate lines of the damping halves |
| erramp | folded-cascode first stage with degenerated fold sources and mirror, Miller output stage, a current limit on Vg, the fold-source gate line's wake pull-down, and power-down holds of its bias lines and of every first-stage node |
| reference | the string and R_ref, drawn as one leaf (`layout/reference.tcl`) |
| refnet | 5 µA string from VREF through its power-down switch, the step, 32 target taps, the switch tree and trim inverters (generated by `tools/refnet.py`) |
| rref | R_ref |
| bias | the IBIAS reference diode and the gated mirror line nbg, the pfet cascode gate, vbn built on a copy of the OTA tail node, and their power-down holds |
| caparray | C2 behind its lead resistors, C1, the FSEL bank (four C2 units and one C1 unit a side with their switches and gate drive), the replica's load units and the tail low-pass from Vg to the filter OTAs' tails |
| pdhold | power-down holds of Vg, BP, the outputs and VCM (to VSS) and of the common-mode lines (to VDD) |
| vcmbuf | buffer from the string's midpoint to the VCM pin |
| buffer | nfet_01v8_lvt source followers for the 5 pF pads |
| ipcore | the leaves above and the estimated wires between them, with the loop-break points brought out for the loop benches |
| vitaltrack | top cell |

## Layout

Every leaf is drawn by its own Magic script in `layout/`, which places the kit's device
generators and draws every wire itself, with the matching that the block needs. `make gds`
writes them all into `build/gds` (`make block BLOCK=erramp` one of them), and each block's
configuration, `signoff/NAME.toml`, judges it with Magic's full rules and KLayout's deck,
netgen LVS, a capacitance extraction and one row on the block alone. vitaltrack's rows run on
every leaf's extraction, with the wires between the leaves still estimated in ipcore until the
macro is assembled. The design notes (Drawn core, Drawn leaves) give each block's placement
with its numbers.

| block | area (µm²) | matching |
|---|---|---|
| otacore | 59161 | every OTA's halves mirrored about the core's centre, dummy columns at both ends |
| caparray | 103337 | C2, C1 and the FSEL bank in one common-centroid 4 x 5 array, ringed by the replica's units, the low-pass plates and dummies |
| reference | 48273 | R_ref's segments among the step's in one row, the taps alternating about its centre, dummies at both ends |
| erramp | 48004 | both input pairs in one cross-coupled group, fold sources, mirror and tails common-centroid |
| vcmbuf | 11085 | input pair and load pfets common-centroid, hold plates beside the output stage |
| bias | 3706 | the tail copies on one strip, the pfet mirror common-centroid |
| buffer | 1357 | the followers mirrored, each in its own p-well, the sinks common-centroid |
| pdhold | 461 | none needed |

The leaves add up to 275,384 µm² (signoff's area figures, CI run on 423190b). The pictures are
made by `make layout-png` (`tools/layoutplot.py`).

![otacore](doc/img/otacore.png)
![caparray](doc/img/caparray.png)
![reference](doc/img/reference.png)
![erramp](doc/img/erramp.png)
![vcmbuf](doc/img/vcmbuf.png)
![bias](doc/img/bias.png)
![buffer](doc/img/buffer.png)
![pdhold](doc/img/pdhold.png)

## Pins

| pin | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | input | 1.20 V from the chip's bandgap, loaded by 5 µA |
| IBIAS | input | 10 µA sunk by the IP |
| INP, INN | input | common mode 0.90 V, up to 100 mVpp differential |
| OUTP, OUTN | output | source followers, common mode about 0.45 V, 5 pF each |
| TRIM0 to TRIM4 | input | static CMOS levels, binary, TRIM4 the MSB |
| QSEL0, QSEL1 | input | static CMOS levels: 00 and 11 give Q = 2, 01 gives Q = 1, 10 gives Q = 4 |
| FSEL | input | static CMOS level: 0 gives f0 = 2.00 MHz, 1 gives 1.00 MHz, with the same Q and trim code |
| PD | input | static CMOS level: 1 powers the IP down, 0 runs it; the wake takes up to 20 µs after a power-down of any length |
| VCM | output | 0.90 V for the stage that drives INP and INN; up to 100 pF and 1 µA of load |

In power-down (PD = 1) OUTP and OUTN are held at VSS through 5.5 kΩ and VCM through 2.2 kΩ (tt), VREF carries no
current, and IBIAS may stay on: its 10 µA flows into the IP's reference diode and holds the pin
within its 0.4 to 1.0 V compliance. The chip may also turn its bias source off with PD.

## Trim

The trim is set once at 27 C. The production test sweeps V(OUT)/V(IN) at code 16 and runs

    python -m vitaltrack.trim SWEEP.csv

which prints f0 at code 16 and the code to set. The sweep file is plain CSV:

| part | content |
|---|---|
| comment lines | any number, each starting with `#`, anywhere |
| header | the one line `frequency_hz,magnitude` |
| rows | frequency in Hz, then the magnitude of V(OUT)/V(IN) as a ratio (not dB), one point a row |
| order | ascending or descending frequency |
| coverage | at least 20 points, the peak and both -3 dB edges inside the sweep |
| mode | taken with QSEL at 00 (Q = 2) |

`vitaltrack.response` finds f0 as the geometric mean of the -3 dB edges, and
`vitaltrack.trim` inverts the model's f0(code) law: f0 follows k (1 + eps), where eps, the
error of the loop's step, falls as the square of f0 with the code (design notes, Model). The
procedure refuses an empty, truncated, garbled, unordered or non-numeric file, a sweep
without both edges and one whose peak lies at its end, each with a message that names the
line or the fault, and it exits non-zero. It also refuses a response that no part gives in
the Q = 2 mode: a negative magnitude, a peak beyond ±9 dB (a column in dB read as a ratio),
and a Q outside 1.6 to 2.5, naming the Q = 1 or Q = 4 mode where the sweep reads as one. Its tests (`tests/test_trim.py`) run on the files
of `tests/cases`, written by `tests/make_cases.py`: responses with a known code (0, 1, 16, 30
and 31) under the procedure's own law, whose error term moves from the slow corner's to the fast corner's with f0 at code 16, each 0.3 of a code off centre on the side
where a pick proportional to k would miss, one response in both frequency orders, comments
and a byte-order mark that must change nothing, each kind of bad record, records in dB and
sweeps of the Q = 1 and Q = 4 modes.

Every bench that needs the shipped code takes it the same way: it sweeps the IP at code 16 and
27 C, writes the sweep file and runs the procedure on it, in the same ngspice session. The loop
benches (`vitaltrack.loopbench`), the start-up bench (`vitaltrack.startup`) and the gain, margin
and headroom decks (`vitaltrack.shipped`) then run at code 16 and at that code, and each run
prints `shipped_code` and `code`.
The margin and headroom decks read device operating points, which only the schematic has, so
the pick runs on the drawn core and the deck on the schematic core at that code
(`--schematic otacore`).

## Model

`vitaltrack/model.py` gives f0 and Q from the loop (k, R_ref, the step's large-signal error)
and the biquad's node equations (capacitances with the node parasitics, finite OTA gain,
excess phase and the output buffer), the gm error from offset, the integrated output noise
and HD3 at 100 mVpp. The model bench (`vitaltrack.modelbench`) measures its parameters with
the block decks of `benches/model` at the corner and temperature of the run, on the drawn
core, and holds the model's f0 against the whole IP's at the same code, in each Q setting.
The damping and input OTAs enter in units of gm (2 at Q = 1, 1/2 at Q = 4), and C2's lead
resistor as a conductance that grows with the square of frequency. The design notes derive
each equation.

## Results

Every figure below is from one `.ci/run` on commit 993c7b2 in a clean clone with an empty HOME,
that is `signoff run` on every configuration in signoff/, at the tt, slow (ss, 1.62 V, -40 C,
res and cap high) and fast (ff, 1.98 V, 125 C, res and cap low) corners, each row at the
temperatures it names. Each drawn block's configuration ended SIGNOFF PASS, with DRC clean in
Magic's full rules and KLayout's deck, LVS matched, its extraction run and its own row met;
otacore's and caparray's layout faults were caught by LVS. vitaltrack passed all 37 rows of its
spec check and caught its five circuit faults, ending SIGNOFF PASS. The run took 38 min 51 s
of wall time and 265 CPU-minutes (15,616 s user and 268 s system) on 8 cores, alone on the
machine: 33 minutes for vitaltrack's spec check and 5 for its fault check. This machine ran the
seven benches that are unchanged since 268dca8 2.0 times slower than the run on that commit (203
against 101.5 minutes summed), so the machine of that run would take about 132 CPU-minutes. Two
cores of this machine would need about 133 minutes, past the 120 at which a landing fails. The
design notes (Verification cost) give the cost by bench and phase against the earlier runs. The
loop, gain, start-up, margin and headroom rows count both the code-16 run and the run at the code that the corner trims to (tt
17, slow 26, fast 5), and the rows that a mode changes count each setting that their bench
runs; the worst value is given with where it fell.

The source column says what was simulated. "Extracted" is the whole IP with every leaf (otacore,
caparray, reference, erramp, bias, vcmbuf, buffer and pdhold) from its Magic extraction
(capacitance only) and the wires between the leaves still estimated in ipcore, since the macro
is not yet assembled. "Schematic core" is the margin decks' part: otacore's schematic carrying
its extraction's capacitance on its ports, the other seven leaves extracted, at the code that
the extracted part picks. "Model" is vitaltrack.model with its parameters from the block decks
on the same extractions.

| row | limit | worst value | where | source | status |
|---|---|---|---|---|---|
| f0_27c, f0 at 27 C after trim | 1.96 to 2.04 MHz | 1.9940 MHz (highest 1.9998) | slow (code 26) | extracted | met |
| f0_drift, code held, -40 to 125 C | ±3 % | −0.61 % | slow, -40 C | extracted | met |
| f0_mismatch, 30 samples, mean ± 3 sigma | ±4 % | −2.43 % | tt, -40 C | extracted | met |
| q_factor | 1.8 to 2.2 | 2.048 (lowest 1.953) | fast, -40 C | extracted | met |
| pm_tuning | ≥ 55 deg | 70.4 deg | fast, -40 C | extracted | met |
| pm_cmfb, every common-mode loop, BP's in every Q, BP's and LP's at 1.00 MHz | ≥ 55 deg | 58.8 deg | fast, 125 C | extracted | met |
| startup, Vg and vgf within 1 % from every start | ≤ 20 µs | 16.15 µs | slow, -40 C | extracted | met |
| idd | ≤ 330 µA | 264.8 µA | tt, 27 C | extracted | met |
| ota_gain, OTA2 as V(LP)/V(BP), every Q | ≥ 46 dB | 64.6 dB | slow, 125 C | extracted | met |
| core_gain (otacore configuration) | ≥ 46 dB | 65.0 dB | fast, 125 C | extracted core | met |
| function_tt, selectivity at code 16 | ≥ 15 dB | 17.1 dB | tt | extracted | met |
| function, the same at every corner | ≥ 10 dB | 12.6 dB | slow | extracted | met |
| model_f0, model against transistors, every Q | ±1 % | +0.46 % | fast, -40 C | model and extracted | met |
| drift_stretch (stretch) | ±1.5 % | −0.61 % | slow, -40 C | extracted | met |
| hd3_stretch (stretch), 100 mVpp output | ≤ −40 dBc | −45.0 dBc | slow, -40 C | model | met |
| no_stuck_start (own row), power-up, starts and wakes | 0 | 0 | every corner | extracted | met |
| trim_margin (own row), mean − 3 sigma of 30 samples | ≥ 1.1 % | 5.95 % | slow, 27 C | extracted | met |
| pick_nearest (own row), design review R3.3 | 0 | 0 | every corner | extracted | met |
| stack_margins (own row), every OTA device at rest, every Q | ≥ 50 mV | 83.0 mV | slow, 125 C | schematic core | met |
| lp_crest_pair (own row), OTA4's pair at the LP crest, Q = 2 and Q = 1 | ≥ 50 mV | 55.0 mV | slow, 125 C | schematic core | met |
| lp_crest_pfet (own row), OTA2's pfets at the LP crest | ≥ 50 mV | 106.6 mV | slow, -40 C | schematic core | met |
| loop_margin (own row), design review R7.1 | ≥ 62 deg | 70.4 deg | fast, -40 C | extracted | met |
| vglp_corner (own row), the tail low-pass | ≤ 125 kHz | 110.0 kHz | fast, -40 C | extracted | met |
| vglp_offset (own row), DC drop across the low-pass | ≤ 26 µV | below 1 nV | every corner | extracted | met |
| loop_noise (own row), the loop's noise on a tone over the own noise, Q = 2 | ≤ 1 | 0.63 | fast, 125 C | model | met |
| q_mode1 (own row), Q at QSEL = 01 | 0.9 to 1.1 | 0.995 (highest 1.005) | slow, -40 C | extracted | met |
| q_mode4 (own row), Q at QSEL = 10 | 3.6 to 4.4 | 4.332 (lowest 3.843) | fast, -40 C | extracted | met |
| f0_qmodes (own row), f0 at Q = 1 and Q = 4, 27 C | 1.96 to 2.04 MHz | 1.9694 MHz (highest 2.0038) | slow | extracted | met |
| drift_qmodes (own row), Q = 1 and Q = 4 | ±3 % | −0.68 % | slow, -40 C | extracted | met |
| f0_1mhz_27c (own row), f0 at FSEL = 1, 27 C, every Q | 0.98 to 1.02 MHz | 1.0148 MHz (lowest 0.9890) | fast | extracted | met |
| f0_1mhz_drift (own row), FSEL = 1, every Q | ±3 % | −0.68 % | slow, -40 C | extracted | met |
| q_1mhz (own row), Q at FSEL = 1 over the setting's own | 0.9 to 1.1 | 1.042 (lowest 0.985) | fast, -40 C | extracted | met |
| model_f0_1mhz (own row), FSEL = 1, every Q | ±1 % | −0.11 % | tt, 125 C | model and extracted | met |
| idd_pd (own row), VDD current with PD up | ≤ 1 µA | 2.6 nA | tt, 27 C | extracted | met |
| ibias_pd (own row), IBIAS pin with PD up, source on | 0.4 to 1.0 V | 0.798 V (lowest 0.709) | slow, -40 C | extracted | met |
| wake (own row), Vg and vgf after PD falls, after a brief power-down and from the power-down operating point, source on and off | ≤ 20 µs | 15.4 µs | slow, -40 C | extracted | met |
| mode_change_stuck (own row), loops left stuck by QSEL, FSEL and PD changes | 0 | 0 | slow, -40 C and fast, 125 C | extracted | met |
| model_f0_typical (own row), the typical part, Q = 2 | ±1 % | +0.34 % | tt, 27 C | model and extracted | met |
| q_mode1_typical (own row), the typical part | 0.9 to 1.1 | 0.999 | tt, 27 C | extracted | met |
| f0_1mhz_typical (own row), the typical part, every Q | 0.98 to 1.02 MHz | 1.0025 MHz (lowest 1.0016) | tt, 27 C | extracted | met |

The common-mode loops' least margin is 58.8 deg, the replica's loop at fast, 125 C, code 16
(59.2 deg before the error amplifier's power-down holds).
The earlier deck read that loop as 419.1 deg, and the same loop at slow, 125 C, where it has
64.3 deg, as 424.3 deg, because it unwrapped the phase from a point near -180 deg; its least
then read 61.9 deg at fast, 27 C. The typical-part rows model_f0_typical, q_mode1_typical and
f0_1mhz_typical repeat their rows' judgement at tt, 27 C, on one run each, for the fault check.

The drawn blocks' own rows, each on the block alone at the three corners and -40, 27 and 125 C,
are in the design notes (Drawn leaves): caparray's C2/C1 within 0.81 % of the plates' ratio,
reference's k at code 16 from 0.983 to 1.123, the error amplifier's gain 113.4 dB at least, the
bias cell's windows 115.4 mV, vcmbuf within 4.6 mV of the midpoint, the buffers' bandwidth 10.3
MHz and pdhold's VCM hold 3.9 mV.

At tt and 27 C the trim picks code 17 and the filter's f0 is 1.998 MHz with Q 2.004; code 16
gives 1.957 MHz. The tuning loop holds Vg at 0.567 V and crosses over at 321 kHz with 76.5 deg,
and the filter OTAs' tails follow it through the low-pass at 85 kHz. The loop's gm noise puts
91 µV rms on a 100 mVpp tone at f0 (model), against the filter's own 152 µV. With every leaf
extracted the model reads f0 0.27 to 0.46 % above the transistors at every corner, the same sign
everywhere, where it read -0.14 % with the core alone drawn: some capacitance of the drawn
leaves is not yet in the model's node capacitances (design review R9.6). The thinnest rows are
q_mode4 at fast, -40 C (4.332 against 4.4), because C2's lead resistor follows its film's corner
while the OTAs' excess phase does not, lp_crest_pair at slow, 125 C (55.0 against 50 mV) and
pm_cmfb at fast, 125 C (58.8 against 55 deg).

Powered down, the IP draws 2.6 nA from VDD at tt, 27 C and 0.56 µA at fast, 125 C (most of it
the error amplifier's wake pfet, with the whole supply across it); with the bias source on, the
IBIAS pin sits at 0.71 to 0.80 V and takes its 10.1 µA; with the source turned off it sits at
0.41 to 0.58 V on the 0.10 to 0.16 µA of the source's 10 MΩ. VCM reads within 4 mV of VSS. The
wake takes 5.9 to 15.4 µs over the corners and temperatures, after a brief power-down and from
the power-down operating point alike. The mode-change transient (a 2 MHz
tone of 100 mVpp; QSEL to Q = 4, then FSEL to 1.00 MHz, then PD up and down) settles its tone
within 1.5, 6.5, 1.0 and 10.0 µs of each change at fast, 125 C and 1.0, 6.5, 1.0 and 21.5 µs at
slow, -40 C, and leaves no loop stuck. The last figure is longer than the wake row's 15.4 µs,
which judges Vg and vgf only; the output's own settling after a wake is later work (design
review R9.3).

The model's own figures at every corner and in every mode (f0 and Q against the transistors,
HD3, output noise and the loop's share) are in the design notes, section Model, and the
datasheet (`doc/datasheet.rst`) gives the IP's figures for its users. The mode matrix
(`make modes`) and the crossings are recorded in the design notes; both ran before the leaves
were drawn and were not run again.

The one open item is in `signoff/pending`: at the crossing of slow transistors with low
resistors and capacitors, 125 C, code 4, OTA4's input pair keeps 45.2 mV at the Q = 1 LP crest
with a 100 mVpp tone at 1.4 MHz, against the 50 mV headroom rule (53.0 mV at Q = 2 there).
`doc/design_review.rst` lists the faults found in the plan and how each is covered,
`doc/failures.rst` the design failures met so far, and `doc/notes.rst` the budgets and the
runs outside CI.

## Running

Every simulation of the vitaltrack configuration runs ngspice on its KLU solver (`[spice]` in `signoff/vitaltrack.toml`), with
.noise switched to the sparse solver, which alone runs it. The project needs ngspice (45 was used, with its shared library), Magic (8.3) with the
sky130A PDK under `PDK_ROOT`, netgen and KLayout for the checks of the drawn blocks, Python 3
with NumPy and pytest, and `signoff`, the sign-off command of this project's flow. The
datasheet's plots also need matplotlib (`make setup-plots`).

    make typical      # the whole IP at tt, 27 C, code 16, on every drawn block's extraction: f0, Q, Vg and supply current
    make gds          # every drawn block, build/gds/BLOCK.gds
    make test         # unit tests, every block's GDS, then signoff run on every configuration in signoff/

`make typical` builds every block's GDS, extracts each with `signoff extract` (LVS included)
into `build/typical`, and simulates the whole IP with those extractions in place of the
schematics. It prints the netlist that it ran (every leaf extracted, the wires between them
estimated) before its figures.

The loop, start-up and f0 measurements each judge against a known reference. The loop benches (`vitaltrack.loopbench`) break
each loop with two ngspice ports, one in series from the driver to the load and one from the
driver to ground behind a DC block, and one `sp` sweep from 1 mHz to 1 GHz gives Middlebrook's
return ratio of every loop of the bench from one operating point (`vitaltrack.loopgain`). The
phase is unwrapped from a first point below the dominant pole, where the return ratio is real,
and the margin at each unity crossing is wrapped into (-180, 180] deg; the least over the
crossings is the loop's, printed with its name and crossover. The start-up bench
(`vitaltrack.startup`) judges Vg and vgf against the operating point at the code that each
window ends at, and refuses a window whose node still moves at its end. Its wakes start after
10 µs of power-down from 0 V and from the power-down operating point, where every node has
settled as after a power-down of any length. Once a part is picked,
every f0 sweep spans half to twice the model's f0 at its code, and a response whose peak or edge
falls outside that window is read again over a span twice as wide each way and counted in the
bench's `window_misses`. A failed `meas` fails its run by name, unless the deck names it under
`* may fail:`. An operating point that falls back to ngspice's transient op, after gmin and
source stepping, can end off the loops' lock without an error word, so such an analysis runs
once more with a 1e15 Ω shunt from every node to ground, then with 1e14 Ω, says so on standard
error, and fails if it still falls back; a deck sourced with its own analyses fails at once. The
shunt changes the path of the iterations, and at 1e15 Ω the IP's 3,000 nodes draw under 10 pA
through it in all.

`make test` is the test command, and `.ci/run` calls it after installing what it needs. It runs
the drawn blocks' configurations beside vitaltrack's and prints their reports after it.
`signoff run` prints one verdict on its last line. Only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every check still failing is on the pending list.

While working, one bench at one corner runs with `make sim BENCH=job CORNER=tt`, and
`make gmid` writes the gm/ID tables of the kit's devices to `build/gmid`. Four longer
runs stay outside CI and are recorded in the design notes: `make offsets` (the spread of
f0 before trim with the mismatch of one block at a time), `make process` (the trim over a
process-and-mismatch set at tt), `make crossings` (each block's shortest bench at the
crossings of the specification's ranges) and `make modes` (the mode matrix: the common-mode
loops, start-up and wake, LP crest, supply and selectivity with QSEL held at Q = 1 and at Q = 4,
the common-mode loops and start-up at 1.00 MHz, the mode-change transient and f0 and Q in every
mode, at every corner at -40, 27 and 125 C). `make datasheet-plots` runs the trim and model
benches at the three corners, with 30 mismatch samples at each, and draws the datasheet's
curves into `doc/img` (`tools/datasheet.py`). `doc/datasheet.rst` is the datasheet.
