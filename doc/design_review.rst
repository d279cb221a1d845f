Design review
=============

The plan was reviewed before design began, by reading and hand calculation from the kit's
model cards, and a second reading of the plan and the specification followed later. Nothing
was simulated in either review. Each finding below names its failing case, how serious it
is, the fix now in the design, and the bench or run that covers it. The column "shown" says
where the covering run has been made. "All corners" means one signoff run at tt, slow and
fast on the schematic, with the trim at code 16 in every bench but the trim bench.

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
     - ota bench margins, trim bench f0_drift at slow, 125 C (all corners; the pair keeps
       39 mV at fast, 125 C, under the budget's 50 mV, and is listed as pending).
   * - DR2
     - The loop sets the large-signal gm over the step while the filter uses the
       small-signal gm; their ratio drifts with overdrive, up to 3 to 4 % with a 100 mV step.
     - Blocks f0_drift, misses drift_stretch.
     - 50 mV step; the network and the step error are balanced together by the end share of R_S.
     - trim bench f0_drift (all corners); gmtemp bench, refnet, replica and loop alone (tt
       only, and its gap to the trim bench is listed as pending).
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
     - job bench, margins of OTA2's pfets and OTA4's input pair at the LP crest (all
       corners; OTA4's pair keeps 20 mV at fast, listed as pending).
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
     - Taps in equal 2 % ratios, k = 0.975 x 1.02^(code - 16); the pick is to invert the
       model's f0(code) once the model exists.
     - trim bench prints f0 at the chosen code and both neighbours; trim tests at codes 0 to 2
       and 29 to 31 (all corners).
   * - DR7
     - With the first trim law, code 16 at fast meets the 10 dB function bar only by the
       buffers' roll-off.
     - Erodes margin on function.
     - The trim law of DR6 centres code 16 at k = 0.975.
     - job bench at every corner (all corners: 11.9 dB at slow).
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
     - To run tuneloop, cmfbloop, startup and ota at each corner's trimmed code as well.
     - Not built yet (listed as pending).
   * - R2.3
     - The corner cards move res_high_po and res_generic_po together, which partly cancels in
       f0; independent film spreads take k beyond the 0.71 to 1.31 range.
     - A part may be untrimmable to +-2 %.
     - To budget the two films independently and widen the taps.
     - Still open (listed as pending).
   * - R2.4
     - The VCM pin was the midpoint of the step resistor; a decoupling capacitor or a leakage
       load on it moves V_T / V_S and slows start-up.
     - Misses start-up and trim with a loaded pin.
     - The pin is driven by its own buffer (vcmbuf), so its load cannot reach the step or the
       target. The allowed load is 100 pF and 1 uA, applied in every bench.
     - startup and trim benches with the pin load (all corners).
