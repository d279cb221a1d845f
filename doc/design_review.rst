Design review
=============

The plan was reviewed before design began, by reading and hand calculation from the kit's
model cards, and a second reading of the plan and the specification followed later. Nothing
was simulated in either review. Each finding below names its failing case, how serious it
is, the fix now in the design, and the bench or run that covers it. The column "shown" says
where the covering run has been made. "All corners" means one signoff run at tt, slow and
fast on the schematic (the run named in the README), in which the loop, gain, start-up and
headroom benches run at code 16 and at the code that each corner trims to.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - DR1
     - Slow, 125 C, 1.62 V: the loop raises the OTA current and overdrive until the input
       pair's Vgs leaves the tail 25 to 60 mV, and each OTA's current then follows its own
       input common mode.
     - Blocks f0_drift and q_factor at slow.
     - Step halved to 50 mV with R_ref 2 x 19.9 kOhm, input pair at gm/ID about 10 (5 uA a
       device), pair body on its source in an isolated p-well where the stack needs it.
     - ota bench margins with the own row stack_margins at both codes, trim bench f0_drift at
       slow, 125 C (all corners).
   * - DR2
     - The loop sets the large-signal gm over the step while the filter uses the
       small-signal gm; their ratio drifts with overdrive, up to 3 to 4 % with a 100 mV step.
     - Blocks f0_drift, misses drift_stretch.
     - 50 mV step; the network and the step error are balanced together by the end share of R_S.
     - trim bench f0_drift (all corners); gmtemp bench, refnet, replica and loop alone (tt;
       its earlier gap to the trim bench was the bench's own fault, see the design notes).
   * - DR3
     - pfet_01v8 |Vth| about 1.1 V at slow, -40 C leaves no room for loads budgeted at
       Vdsat 0.25 V; the loads fall into triode and the gain to about 42 dB.
     - Blocks ota_gain at slow.
     - Loads and cascodes at Vdsat <= 0.12 V, cascodes in their own n-wells, gate biases from
       pfet stacks hung from VDD.
     - ota bench at slow, -40 C; startup from Vg at VDD (all corners).
   * - DR4
     - LP swings twice as far as BP; with a 200 mVpp input OTA2's pfets and OTA4's cascode
       window run out of room.
     - Risks function at slow and hd3_stretch.
     - Input limited to 100 mVpp differential; every stack budgeted for +-50 mV a side on LP.
     - headroom bench, margins of OTA2's pfets and OTA4's input pair at the LP crest with
       vbn built on a copy of the tail node, own rows lp_crest_pair and lp_crest_pfet at both
       codes (all corners).
   * - DR5
     - R_ref floats, so the replica's common-mode loop sees only 50 to 150 fF and crosses at
       50 to 90 MHz with 13 to 34 degrees.
     - Blocks pm_cmfb.
     - 2 pF of MIM from op and from on to VSS.
     - cmfbloop bench, replica loop; tuneloop run again (all corners).
   * - DR6
     - Linear taps give a 2.5 % step at code 0, and a pick that assumes f0 proportional to k
       lands 0.9 % high at the fast corner.
     - Can block f0_27c at fast.
     - Taps in equal ratios, now k = 1.027 x 1.022^(code - 16) (R4.1); the pick is to invert
       the model's f0(code) once the model exists.
     - trim bench prints f0 at the chosen code and both neighbours; trim tests at codes 0 to 2
       and 29 to 31 (all corners).
   * - DR7
     - With the first trim law, code 16 at fast meets the 10 dB function bar only by the
       buffers' roll-off.
     - Erodes margin on function.
     - The trim law of DR6 keeps code 16 near the middle of the corners' codes.
     - job bench at every corner (all corners: 12.4 dB at slow).
   * - DR8
     - An error amplifier gain of 60 dB leaves a static loop error of 0.6 % that drifts with
       temperature.
     - Erodes margin on f0_drift.
     - Error amplifier gain of at least 80 dB (folded-cascode first stage).
     - tuneloop bench prints the static error (all corners).
   * - DR9
     - Gain, stability and start-up rows were judged at one temperature per corner.
     - A whole class of failure could pass.
     - These rows run at -40, 27 and 125 C at every corner.
     - The rows themselves (all corners).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R2.1
     - Slow corner with a slow VDD ramp: the replica's pfet loads barely conduct, the error
       amplifier winds Vg to its limit, the replica's outputs collapse, and Vg stays high. The
       start-up figure measured against Vg's own final value would read near zero.
     - Could pass a latched part.
     - The startup bench fails any start that does not end with V(op, on) within 1 % of V_T.
       The cmfb sense drains go straight to vdd, and a current limit in the error amplifier
       holds Vg below the replica's turning point.
     - startup bench from power-up, from Vg at VDD and after a code step, with the own row
       no_stuck_start; trim bench at 125 C (all corners).
   * - R2.2
     - Only the trim bench finds a code; the loop, gain and start-up benches run at code 16,
       while a slow part ships near code 28 with 1.6 times the OTA current.
     - Rows can pass at code 16 and miss on the trimmed part.
     - tuneloop, cmfbloop, startup, ota and the LP-crest headroom run at code 16 and at the
       code that the trim procedure picks at 27 C (R3.4, R4.5).
     - Those benches, both codes printed (all corners).
   * - R2.3
     - The corner cards move res_high_po and res_generic_po together, which partly cancels in
       f0; independent film spreads take k beyond the 0.71 to 1.31 range.
     - A part may be untrimmable to +-2 %.
     - The tap law widened to 1.022 a code and re-centred (R4.1); the films' independent spread
       drawn in a process-and-mismatch run at tt.
     - ``make process`` (tt, 64 seeds), recorded in the design notes.
   * - R2.4
     - The VCM pin was the midpoint of the step resistor; a decoupling capacitor or a leakage
       load on it moves V_T / V_S and slows start-up.
     - Misses start-up and trim with a loaded pin.
     - The pin is driven by its own buffer (vcmbuf), so its load cannot reach the step or the
       target. The allowed load is 100 pF and 1 uA, applied in every bench.
     - startup and trim benches with the pin load (all corners).

Review of the first whole circuit
---------------------------------

The first circuit met every transistor row at all corners. Its netlists, benches and the
per-sample records of that run were read against the plan, and nothing new was simulated
for the review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R3.1
     - Offsets spread f0 at code 16 by 5.9 % sigma over the 30-run set at tt; the corners
       alone trimmed to codes 28 and 4, so about one slow part in seven had no code left.
     - Yield loss at the corners.
     - Offset budget by block measured; six replica units into R_ref/6; error amplifier
       pairs, tails, fold and mirror resized and degenerated; OTA pairs and loads at twice
       the area.
     - ``make offsets`` (design notes); own row trim_margin at slow and fast (all corners).
   * - R3.2
     - f0_mismatch met with 0.03 % to spare (-3.97 %).
     - The row passed by chance.
     - The fix of R3.1; aim mean +- 3 sigma within +-3 %.
     - f0_mismatch (tt).
   * - R3.3
     - The pick takes f0 as proportional to k and chose code 28 (-1.3 %) at slow where 29
       gave +0.6 %.
     - Eats the margin of f0_27c.
     - The procedure inverts the model's f0(code) law, in which the step's error falls as
       the current rises with the code. On the drawn core the slow part now takes code 26
       (+0.58 %) where the proportional pick took 25 (-1.54 %).
     - Own row pick_nearest: the trim bench prints f0 at the chosen code and both neighbours,
       and the chosen one must be the nearest (all corners); the procedure's tests.
   * - R3.4
     - Every loop, gain and start-up bench ran at code 16 only.
     - Rows could pass at code 16 and miss on the shipped part.
     - Command benches (vitaltrack.shipped) run the plain decks at code 16 and at the code
       that the trim procedure picks at 27 C, in one ngspice session.
     - tuneloop, cmfbloop, startup, ota and headroom, both codes printed (all corners).
   * - R3.5
     - The OTA gain row measures a schematic copy beside the IP.
     - A drawn core could pass ota_gain without being simulated.
     - Gain of OTA2 of the drawn core as V(LP)/V(BP), at a few hertz.
     - ota_gain on the extracted core and core_gain in the otacore configuration (all
       corners).
   * - R3.6
     - Q sits 2.5 to 3.6 % high at every corner.
     - Margin only.
     - MIM units sized for the extracted wiring (C2 four w=31 l=28.15 units a side, C1 one
       w=31 l=29.55 unit), which puts Q at 2.000 to 2.011 at 27 C.
     - q_factor on the extracted core (all corners).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R4.1
     - 32 codes of 2 % cover the corners and only about 2.4 sigma of a 2.5 % offset spread.
     - Yield loss at the corners.
     - Taps at 1.022 a code around k = 1.027 at code 16, and the spread cut (R3.1).
     - Own row trim_margin (slow and fast); ``make process`` at tt (design notes).
   * - R4.2
     - No single lever is sure to reach 2.5 %, and the 100 mV step strains the drift and the
       headroom.
     - The chosen lever could trade one row for another.
     - The split by block was measured first. The 100 mV step was tried and dropped for its
       drift; the replica units, the error amplifier and the device areas were combined.
     - Each attempt with its spread, drift, f0_mismatch and current (failures, offset spread
       before trim).
   * - R4.3
     - Thirty samples reach only about 2 sigma, so a row asking every sample to trim passes by
       chance, and the samples draw no film spread.
     - The coverage row would pass by chance.
     - The trim bench prints each sample's margin to the end tap, judged at mean - 3 sigma
       against half a step; the films' spread is drawn in the process-and-mismatch run.
     - trim_margin (slow and fast); ``make process``.
   * - R4.4
     - Device-path prints void the ota bench once the core is extracted.
     - Blocks ota_gain on the drawn core.
     - A margins deck on the schematic core at the code that the drawn core picks, and gain
       as V(LP)/V(BP).
     - margins (stack_margins) and headroom benches; ota_gain and core_gain (all corners).
   * - R4.5
     - A plain deck cannot run the shipped pick, and a second pick in control language lands
       one code off.
     - The rows at the shipped code could judge another code.
     - The shipped-code runs call vitaltrack.trim's own pick and print it as shipped_code.
     - The printed shipped_code of each such bench (all corners).

Review of the drawn core
------------------------

Drawing the core split every OTA into two halves that share only its ports, moved devices
into other width bins and cut the MIM units. This change was reviewed against the
specification and the plan. The review read the three commits, the cells, the layout script,
the extraction and the benches, and ran ngspice decks of its own on the schematic and the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R5.1
     - At ss with res and cap low, 1.62 V, 125 C and code 4, OTA4's pair kept 47.3 mV at the
       LP crest (schematic core without wiring), and 49.1 mV on the extracted core with the
       tone at the LP peak (1.86 MHz). The w=3.36 pair fingers need 11.9 mV more Vgs than the
       earlier w=6.72 device.
     - A crossing misses the headroom rule.
     - The I.R step of vbn cut to 15.9 kOhm and its regular-Vt diode narrowed to w=1.45, so
       the step falls faster with the current and its fixed part rises (third of three
       recorded attempts). The pair keeps 56.9 mV there.
     - ``make crossings`` (design notes).
   * - R5.2
     - The margin decks' schematic core had no wiring, so its f0 sat 5 to 6 % above the drawn
       part's at the same code, and the LP crest came out 6.6 % large.
     - The crest margins judged neither the drawn part nor its worst case.
     - The schematic core carries the extraction's capacitance on its ports.
     - headroom and margins benches; f0 within 0.3 % of the extraction at slow, code 25.
   * - R5.3
     - ``make offsets`` found no replica device under the new device paths.
     - The offset budget could not be measured again.
     - Patterns include the half.
     - The tool's block split (11 blocks, 24 replica pair fingers).
   * - R5.4
     - The README still said that no layout exists, and the table did not say which rows
       run on the extracted core.
     - Figures mislabelled.
     - The results table names the source of each row.
     - README.

Review of the model and the trim procedure
------------------------------------------

The model, its bench, the trim procedure with its tests and the second circuit fault were
reviewed against the specification and the design notes. The review read the commit, ran
the unit tests, applied the planted fault and ran short ngspice decks of its own on copies
of the model bench's header and netlist at tt, 27 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R6.1
     - A comment line holding a quote swallowed the data rows up to the next quote: with 18
       rows lost, a 2.00 MHz sweep trimmed to code 17 instead of 16.
     - A wrong code shipped without a message.
     - Comment lines are dropped before the CSV reader.
     - The procedure's tests (quoted_comment.csv).
   * - R6.2
     - Shuffled rows, two parts' sweeps in one file and a last row cut without a line end
       were accepted; a byte-order mark was refused as a bad header.
     - A garbled record could trim a part.
     - The frequency must rise or fall through the whole file, the file must end with a line
       end, and a byte-order mark is accepted.
     - The procedure's tests (shuffled, cut_last_row and byte_order_mark cases).
   * - R6.3
     - Every known-code case sat on the centre of its code, where f0 proportional to k also
       picks right, so the cases did not test the law.
     - The law's inversion was untested but for one case.
     - Each known-code part sits 0.3 of a code off centre, on the side where the
       proportional pick rounds to the next code.
     - The procedure's tests (the slow-law cases miss with the proportional pick).
   * - R6.4
     - The design failures note on the model's Q had the direction of the phase error
       reversed, and the notes called the BP-LP cross term a capacitance although it reads
       -18 fF.
     - Documents wrong.
     - Both texts corrected.
     - Design notes, Model; design failures, Trim and model.
   * - R6.5
     - The loop's noise on a tone applied the slow-modulation sensitivity (2Q) up to 10 MHz,
       where the filter passes little of the sidebands: 277 uV printed where the sidebands
       give 190 uV (model bench, tt, 27 C).
     - Figure overstated by about 45 %.
     - The model passes each modulation frequency's sidebands through the node equations.
     - Model test of the slow limit and the fall-off; the bench's loop_noise_uv.
   * - R6.6
     - The gm error from offset printed one constant at every corner.
     - A figure that no run measured.
     - The block offsets are divided by the measured step of the run.
     - The bench's gm_offset_sigma_pct.
   * - R6.7
     - The mismatch plot's bins stopped at the +-4 % limits and dropped any sample beyond them.
     - The plot could hide a miss.
     - The bins span the samples.
     - tools/datasheet.py.

Review of the built specification and of the modes plan
-------------------------------------------------------

The built specification was read as a designer would after the model, the trim procedure and
the datasheet landed, and the plan for the modes and the drawn macro was worked by hand from
the design notes and the sign-off records. Nothing was simulated in either reading; one
crossing was run again to confirm a figure. The runs named below are on the 24-half core:
"all corners" means ``signoff sim`` of every bench at tt, slow and fast without mismatch on
75f8609, the CI run is the one the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R7.1
     - The tuning loop kept 55.7 deg at fast, -40 C, code 16, with about 6 pF of tail gates on
       Vg; the drawn Vg wire and any switched units would add to that load.
     - Margin of 0.7 deg on pm_tuning.
     - The filter OTAs' tails moved behind a low-pass outside the loop, so Vg carries the
       replica's tails only (1.65 pF); the output device doubled and the nulling resistor went
       to 31 kOhm. Poles and zero by hand in the design notes.
     - Own row loop_margin (at least 62 deg), both codes, Q = 2 and Q = 1: 71.7 deg at worst
       (all corners; CI run).
   * - R7.2
     - The loop's gm noise put 190 uV on a 100 mVpp tone at f0 against 157 uV of the filter's
       own noise.
     - The loop's noise reached the signal.
     - The low-pass at 66 to 112 kHz between Vg and the filter tails; cutting the noise at
       its source was compared and not taken (design notes).
     - Own row loop_noise (model bench, Q = 2): 0.45 to 0.79 of the own noise; Q = 1 and Q = 4
       printed (all corners).
   * - R7.3
     - The start-up bench judged the lock only after the code step, so a power-up that stuck
       and was freed by the step passed.
     - A stuck start could pass.
     - The lock is judged at the end of each window, and the settling on Vg and on vgf.
     - startup and no_stuck_start print lock_powerup (all corners; CI run).
   * - R7.4
     - A sweep with its magnitude in dB was read as a ratio and gave a code.
     - A bad record could trim a part.
     - The procedure refuses a negative magnitude, a peak beyond +-9 dB and a Q outside 1.6
       to 2.5, naming the Q = 1 or Q = 4 mode where the sweep reads as one.
     - The procedure's tests (decibels_positive, decibels_negative, decibels_narrow, mode_q1,
       mode_q4, typical_part cases).
   * - R7.5
     - The offset table, the process run and the law's constants were from earlier circuits,
       and the rise of the spread at code 16 from 1.74 to 1.98 % sigma was not traced.
     - Figures that did not describe the circuit.
     - Run again on this circuit and the rise traced (design notes, Offset budget and Trim
       range); the law's constants measured on it.
     - ``make offsets`` and ``make process`` on 6d4dd22; law constants from the slow and fast
       runs at 27 C (all corners).
   * - R7.6
     - At ss with low resistors and capacitors, 125 C, code 16, the tail kept 17.1 mV; the
       tail unit also sets the load on Vg and the replica's matching.
     - Breaks the 50 mV headroom rule at a crossing.
     - Tail unit w=15 l=0.6 (W/L 25) and pair w=3.52, sized once the filter tails had left the
       loop's node: 67.7 mV there.
     - ``make crossings`` on 6d4dd22 (design notes, Crossings).
   * - R7.7
     - Six of the seven leaf blocks are schematics with estimated wire loads.
     - A hard macro is drawn whole.
     - Every leaf drawn by its own script with the matching it needs (caparray, reference,
       erramp, bias, vcmbuf, buffer, pdhold), each with its own configuration and row, and
       every row of vitaltrack run on the leaves' extractions; C2, C1 and the FSEL bank sized
       again on the extraction.
     - CI on 423190b: every block's configuration SIGNOFF PASS (DRC, LVS, pex, its row), and
       vitaltrack's rows on every leaf extracted (README, Results).
   * - R7.8
     - ``make typical`` printed f0 = 2.097 MHz and Q = 2.065 from the schematic core, 4.9 %
       off the part that the rows judge.
     - A new user reads the first figure as a failing part.
     - It builds the core's GDS, extracts it and runs the whole IP with the extraction, and
       names the netlist it ran.
     - ``make typical`` on 6d4dd22: 1.9783 MHz, equal to the trim bench's f0 at code 16 at tt in
       the corner run.
   * - R8.1
     - A slower loop would push the start past 20 us, and the noise target failed at Q = 4.
     - Start-up and noise.
     - The loop kept its crossover; the low-pass is outside it, with its corner under 125 kHz
       and no DC current; start-up judged on Vg and vgf; noise printed in every setting.
     - Own rows vglp_corner and vglp_offset, startup (16.97 us at worst), loop_noise (all
       corners; CI run).
   * - R8.2
     - The FSEL bank switch was allowed a hundred times too much resistance.
     - Would pull Q at 1 MHz.
     - A bank of MIM units doubles BP's and LP's whole capacitance; each unit's bottom plate goes
       to VSS through an nfet at full drive: w0 R_on C_b = 0.0025 (C2 bank, w=24, 48 Ohm) and
       0.0027 (C1 bank, w=6, 196 Ohm) at slow, 1.62 V, 125 C, by an operating point of the switch
       (design notes, FSEL bank and power-down). The off switch's junction is in the 2.00 MHz load.
     - Own rows f0_1mhz_27c, f0_1mhz_drift, q_1mhz (qmodes bench) and model_f0_1mhz, every
       corner, and the BP and LP common-mode loops at FSEL = 1 in pm_cmfb (CI run); the fault
       fbank_unit_on_bp.
   * - R8.3
     - Switching Q would move BP's capacitance and the excess-phase lift would double at Q = 4.
     - f0 and Q of the new settings.
     - Switched halves keep their current and only steer it, so BP keeps its capacitance; the
       excess phase is cancelled by C2's lead resistor, so the ratios stay 2 and 1/2; the LP
       crest is checked at Q = 1 at 1.4 MHz.
     - Own rows q_mode1, q_mode4, f0_qmodes, drift_qmodes (qmodes bench) and lp_crest_pair and
       lp_crest_pfet at Q = 1 (all corners; CI run).
   * - R8.4
     - Power-down left the IBIAS input undefined.
     - Would falsify the power-down current.
     - The IBIAS current flows on into the IP's reference diode, whose drain is the pin, and a
       transmission gate opens the mirrors' line from it; the pin keeps its working voltage with
       the source on. The supply bench reads the VDD current and the pin's voltage and current
       with the source on and with it turned off; the startup bench wakes the IP from each state
       with real edges (PD's 10 ns, the source's 100 ns).
     - Own rows idd_pd, ibias_pd and wake, with stuck wakes counted in no_stuck_start (every
       corner; CI run); the fault bias_sink_left_on.
   * - R8.4, wake
     - The error amplifier's first stage floated in power-down; a long one left the wake at
       24 us, fast, 125 C.
     - Wake row missed.
     - PD holds every first-stage node at VSS.
     - wake from the power-down operating point (CI run).
   * - R8.5
     - The mode matrix would double CI's time.
     - CI past 30 minutes.
     - CI judges a setting only where it changes the circuit (the loop at Q = 2 and Q = 1, the BP
       common-mode loop, gain and margins in every setting, the LP crest at Q = 1, the BP and LP
       common-mode loops at FSEL = 1, f0 and Q in every mode on the qmodes bench, the wake at
       every corner, the mode-change transient at slow, -40 C and fast, 125 C at the shipped
       code); ``make modes`` runs the rest. Every simulation runs on KLU, in about half the time.
     - ``make modes`` on 41a50ee (design notes, Mode matrix); the CI run on 41a50ee took 34 min 25 s
       and 185 CPU-minutes on 8 cores (README), over the 30-minute aim by 4.4 minutes, of which
       the fault check takes 13.

Review of the drawn leaves and of the verification cost
-------------------------------------------------------

The CI run with every leaf drawn (275b222) was read for its cost by bench, two of its
waveforms were run again from its own decks, the benches' measurement code was read, and a
failed ``meas`` was tried in ngspice. A second reading worked the plan for the CI budget and the
drawn macro by hand. The findings below are those that the CI budget and the measurements
cover; the start path, the wake at the output, the model's wiring, the trim's fit and the
thinnest margins (R9.2, R9.3, R9.6 to R9.8, R10.1, R10.2, R10.4) are still open. The CI run
named below is the one the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by (shown)
   * - R9.1
     - A clean clone's ``.ci/run`` took 260 CPU-minutes, about 130 minutes on two cores, where
       a landing fails past 120.
     - CI cannot land on a two-core machine.
     - Every whole-IP analysis pays an operating point of 2.5 to 6 s, and an AC point about
       2 ms, so the benches run fewer analyses, not sparser ones: every loop of a bench from
       one port sweep, the static lock from that sweep's operating point, no sweep that no
       row reads, start-up and headroom windows that end once their figure is judged settled,
       and the faults on short rows. Every row, corner, temperature and sample still runs.
     - CI run (README): the cost by bench and phase in the design notes, Verification cost.
   * - R9.4
     - A failed ``meas`` printed no error word, and the bench printed the vector's old value.
     - A figure that is not there could pass.
     - The ngspice session fails the command on a failed measure and names it, unless the
       deck names it under ``* may fail:``.
     - tests/test_ngspice.py: a crossing measure gives RC ln 2; one that cannot cross fails by
       name, also after an earlier measure of that name crossed.
   * - R9.5
     - cmfbloop read 424.3 and 419.1 deg for the replica's loop at slow and fast, 125 C, where
       the true margins are 64.3 and 59.2 deg; an unstable loop could read 350 deg.
     - pm_cmfb read 61.9 deg where its least is 59.2.
     - The margin at each unity crossing, wrapped into (-180, 180], with the least over the
       crossings taken; the phase unwrapped from a first point that must lie below the
       dominant pole, where the return ratio is real (positive, or negative for the LP and
       replica loops, which are stable through one encirclement of -1); every loop's name
       printed with its crossover and margin, in cmfbloop and tuneloop alike.
     - tests/test_loopgain.py (two and three poles, stable and unstable, a negative DC return
       ratio, three crossings, the branch); cmfbloop and tuneloop in the CI run.
   * - R10.3
     - The start-up deck took the window's last sample as final: a 5 us tail needing 23.0 us
       read 19.0 us in a 22 us window. A loop sweep from near its crossover has no phase
       reference, and an f0 window placed on 2 MHz can fit one skirt.
     - A cheaper window or sweep could pass a failing part.
     - Start-up windows judged against the operating point at the code they end at and
       refused where the node still moves a quarter of the band in the last microsecond;
       loop sweeps from 1 mHz, below every dominant pole (the tuning loop's lies near 0.4 Hz),
       to 1 GHz, refused where they start above the pole or end above unity; each f0 sweep
       after the pick spans half to twice the model's f0 at the code, and a response whose
       peak or edge falls outside is refused there and read again over a quarter to four
       times, counted in window_misses.
     - tests/test_settle.py (the 5 us tail: 23.05 us in 40 us, refused in 22 us),
       tests/test_loopgain.py (a two-pole loop from above its pole is refused),
       tests/test_bench.py; the startup, loop and trim benches in the CI run.
   * - R10.5
     - The fault check reran its rows one fault at a time for 15 minutes at one or two cores,
       and every fault redrew every layout.
     - Wall time past 30 minutes.
     - Each fault redraws only its patched leaf and fails a row of one short run: the model
       and QSEL faults ride typical-part rows of the model and modes benches
       (model_f0_typical, q_mode1_typical), the FSEL bank fault f0_1mhz_typical.
     - CI run: every fault caught; the fault check's time in the design notes.
