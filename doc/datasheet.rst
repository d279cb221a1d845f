vitaltrack datasheet
====================

vitaltrack is a band-pass filter macro for inductive-position sensor chips, centred at
2.00 MHz, or at 1.00 MHz by its FSEL pin, with a Q of 2, or of 1 or 4 by its QSEL pins, and
a power-down pin. It is a fully differential gm-C biquad in SKY130 1.8 V devices, for
1.62 to 1.98 V and -40 to 125 C. A master-slave loop holds the transconductance of its OTAs
against temperature, and a 5-bit trim, set once at 27 C in production, removes the process
spread.

Block diagram
-------------

.. code-block:: text

                    +---------------------------- otacore -----------------------------+
     INP/INN ------>| OTA1 --+-- BP --+--> OTA2 --+-- LP                               |
                    |        |  8 pF  |           |  2 pF                             |
                    |        +<- OTA3 (damping)   |                                   |
                    |        +<------- OTA4 <-----+                                   |--> buffer --> OUTP/OUTN
                    |                                                                 |
                    |  S+/S- --> OTA5..10 (replica) --> op/on -- R_ref, 12 pF a side  |
     QSEL0/1 ------>|  qsel: damping halves of OTA1 and OTA3                          |
                    +-------------^---------------^-----------------|-----------------+
                          vgf (filter tails)      | Vg (replica tails)
                                  +--- vglp <-----+                 |
     VREF --> refnet: S+/S-, T+/T- (TRIM0..4) --> erramp <---------+
              VCM midpoint --> vcmbuf --> VCM pin
     IBIAS --> bias: cascode gates, the gated mirror line to every sink
     FSEL  --> fbank: a second C2 and C1 on BP and LP, switched at the grounded plate
     PD    --> bias, refnet, erramp, pdhold: every current off, nodes held at their rails

The four filter OTAs form a two-integrator loop. The damped integrator carries 8 pF a side
and the other 2 pF a side, so f0 = gm/(2 pi 4 pF) and Q = 2. Six replica OTAs see a 50 mV
step taken from the reference string and drive R_ref. The error amplifier compares their
output with a target tap of the same string and moves the common tail gate Vg until the two
are equal, which sets gm = k/R_ref in every OTA. The trim selects the target tap,
k = 1.027 x 1.022^(code - 16), so a code moves f0 by about 2.14 % (trim bench on the
extracted core, CI run on 161fe18).

The filter OTAs' tails take Vg through a low-pass outside the loop (66 to 112 kHz over the
corners), so the loop's node carries only the replica and the loop's noise reaches the signal
only within the low-pass. QSEL sets the damping OTA (and the input OTA with it) to one, two or
four half units, for Q = 4, 2 or 1 at the same f0 and a gain near 0 dB at f0. The halves that
a setting turns off keep their current and steer it to the supply, so the capacitance on BP
and the supply current are the same in every setting.

FSEL switches a second bank of MIM units onto BP and LP, which doubles each node's whole
capacitance: f0 halves with the same Q, gm, loop and trim code. PD turns every current off: the
IBIAS current flows on into the IP's reference diode, the mirrors' gate line opens, the
reference string opens at its head, and the bias gates, every node of the error amplifier's first
stage, Vg, BP, the outputs and VCM are held at their rails. Releasing PD starts every loop again,
within the same 20 us after a power-down of any length.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - input
     - 1.20 V +- 2 % from the chip's bandgap, loaded by 5 uA
   * - IBIAS
     - input
     - 10 uA sunk by the IP
   * - INP, INN
     - input
     - common mode at VCM, up to 100 mVpp differential
   * - OUTP, OUTN
     - output
     - nfet source followers, common mode about 0.45 V, 5 pF each
   * - TRIM0 to TRIM4
     - input
     - static CMOS levels, binary, TRIM4 the MSB
   * - QSEL0, QSEL1
     - input
     - static CMOS levels: 00 and 11 give Q = 2, 01 gives Q = 1, 10 gives Q = 4
   * - FSEL
     - input
     - static CMOS level: 0 gives 2.00 MHz, 1 gives 1.00 MHz, with the same Q and trim code
   * - PD
     - input
     - static CMOS level: 1 powers the IP down, 0 runs it; the wake takes up to 20 us after a
       power-down of any length
   * - VCM
     - output
     - 0.90 V for the stage that drives INP and INN, up to 100 pF and 1 uA

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply
     - 1.62 to 1.98 V
   * - junction temperature
     - -40 to 125 C
   * - VREF source impedance
     - 1 kOhm or less
   * - IBIAS source
     - 10 uA, output impedance 10 MOhm or more
   * - input source impedance
     - 1 kOhm a side or less
   * - load on OUTP and OUTN
     - 5 pF each
   * - trim
     - set at 27 C with QSEL at 00, held for life and in every Q setting
   * - QSEL, FSEL
     - static levels; a change while running settles as the table below gives
   * - PD
     - static level; in power-down OUTP and OUTN are held at VSS through 5.5 kOhm and VCM through
       2.2 kOhm at tt, 10.5 and 3.9 kOhm at slow, 125 C (a load may sink up to 1 uA from VCM),
       VREF carries no current, and IBIAS may stay on or be turned off with PD

Performance
-----------

Over the operating conditions, after trim at 27 C in Q = 2 at 2.00 MHz. Each figure is the worst
over the corners and temperatures that its row runs, from one CI run (``.ci/run`` on 993c7b2,
signoff run, tt, slow and fast corners). "Extracted" is the whole IP with every leaf from its
extraction and the wires between the leaves estimated, and "model" the Python model with its
parameters from the block decks.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Specification
     - Worst value
     - Where
     - Source
   * - f0 at 27 C
     - 1.96 to 2.04 MHz
     - 1.994 to 2.000 MHz
     - slow (code 26), fast (code 5)
     - extracted
   * - f0 drift from 27 C, -40 to 125 C
     - +-3 %
     - -0.61 %
     - slow, -40 C
     - extracted
   * - f0 error at -40 and 125 C, 30 mismatch samples, mean +- 3 sigma
     - +-4 %
     - -2.43 %
     - tt, -40 C
     - extracted
   * - Q
     - 1.8 to 2.2
     - 1.953 to 2.048
     - slow 125 C, fast -40 C
     - extracted
   * - Q at QSEL = 01
     - 0.9 to 1.1 (own row)
     - 0.995 to 1.005
     - slow -40 C, fast 125 C
     - extracted
   * - Q at QSEL = 10
     - 3.6 to 4.4 (own row)
     - 3.843 to 4.332
     - slow 125 C, fast -40 C
     - extracted
   * - f0 at 27 C at Q = 1 and Q = 4, code set at Q = 2
     - 1.96 to 2.04 MHz (own row)
     - 1.969 to 2.004 MHz
     - slow, tt
     - extracted
   * - f0 drift at Q = 1 and Q = 4
     - +-3 % (own row)
     - -0.68 %
     - slow, -40 C
     - extracted
   * - f0 at FSEL = 1, 27 C, every Q, code set at 2.00 MHz
     - 0.98 to 1.02 MHz (own row)
     - 0.989 to 1.015 MHz
     - slow, fast
     - extracted
   * - f0 drift at FSEL = 1, every Q
     - +-3 % (own row)
     - -0.68 %
     - slow, -40 C
     - extracted
   * - Q at FSEL = 1 over the Q setting's own
     - 0.9 to 1.1 (own row)
     - 0.985 to 1.042
     - slow, 125 C; fast, -40 C
     - extracted
   * - tuning-loop phase margin, Q = 2 and Q = 1
     - 55 deg or more (62, own row)
     - 70.4 deg
     - fast, -40 C
     - extracted
   * - common-mode loop phase margin, BP's in every Q, BP's and LP's at FSEL = 1
     - 55 deg or more
     - 58.8 deg
     - fast, 125 C
     - extracted
   * - start-up, Vg and the filter tails within 1 %
     - 20 us or less
     - 16.15 us
     - slow, -40 C
     - extracted
   * - wake from power-down of any length, bias source left on or turned off with PD
     - 20 us or less (own row)
     - 15.4 us
     - slow, -40 C
     - extracted
   * - supply current, 1.8 V, 27 C, every Q
     - 330 uA or less
     - 264.8 uA
     - tt
     - extracted
   * - supply current in power-down, 1.8 V, 27 C
     - 1 uA or less (own row)
     - 2.6 nA (0.56 uA at fast, 125 C)
     - tt
     - extracted
   * - IBIAS pin in power-down, source on
     - 0.4 to 1.0 V (own row)
     - 0.709 to 0.798 V, 10.1 uA
     - fast 125 C, slow -40 C
     - extracted
   * - OTA DC gain
     - 46 dB or more
     - 64.6 dB
     - slow, 125 C
     - extracted
   * - selectivity, 2 MHz over 0.5 and 8 MHz, code 16
     - 10 dB or more (15 dB at tt)
     - 12.6 dB (17.1 dB at tt)
     - slow
     - extracted
   * - model f0 against the transistors, every Q, both FSEL settings
     - +-1 %
     - +0.46 % (-0.11 % at FSEL = 1)
     - fast, -40 C (tt, 125 C)
     - model and extracted
   * - HD3 at 100 mVpp differential output
     - below -40 dBc (stretch)
     - -45.0 dBc
     - slow, -40 C
     - model
   * - trim range left, mean - 3 sigma of 30 samples
     - 1.1 % or more (own row)
     - 5.95 %
     - slow, 27 C
     - extracted

Mode changes while running, with a 2 MHz tone of 100 mVpp applied (modechange bench, same run,
at the shipped code): the time until the tone's amplitude at the outputs stays within 1 % of its
new value, and until the outputs' common mode does. No loop was left stuck.

.. list-table::
   :header-rows: 1

   * - Change
     - Tone, slow -40 C / fast 125 C
     - Common mode, slow -40 C / fast 125 C
   * - QSEL 00 to 10 (Q = 2 to 4)
     - 1.0 / 1.5 us
     - 0.14 / 0.13 us
   * - FSEL 0 to 1 (2.00 to 1.00 MHz)
     - 6.5 / 6.5 us
     - 0 / 0 us
   * - PD 0 to 1 (to power-down)
     - 1.0 / 1.0 us
     - 0.20 / 0.28 us
   * - PD 1 to 0 (wake)
     - 21.5 / 10.0 us
     - 12.1 / 5.5 us

In power-down the outputs and VCM read within 4 mV of VSS, and VREF carries no current. With
the bias source turned off, the IBIAS pin sits at 0.41 to 0.58 V on the 0.10 to 0.16 uA that
the source's 10 MOhm output resistance still gives.

The model adds the figures that no CI row holds. At tt and 27 C (the model bench in the same
run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - output noise, differential, 1 kHz to 100 MHz, Q = 2 (Q = 1, Q = 4)
     - 152 uV rms (125, 201 uV)
   * - the same at FSEL = 1, Q = 2 (Q = 1, Q = 4)
     - 117 uV rms (100, 150 uV)
   * - noise that the loop's gm noise puts on a 100 mVpp tone at f0, Q = 2 (Q = 1, Q = 4)
     - 91 uV rms, 0.60 of the filter's own (0.37, 0.86 of it)
   * - the same at FSEL = 1, Q = 2 (Q = 1, Q = 4)
     - 0.72 of the filter's own (0.45, 1.03 of it)
   * - HD3 at 100 mVpp differential output, Q = 2 (Q = 1, Q = 4)
     - -50.0 dBc (-50.0, -50.1 dBc); -49.9 dBc at FSEL = 1
   * - gm spread from offset before trim, from the offset budget
     - 2.15 % sigma
   * - output buffer, gain into 5 pF at low frequency (its pole: Application notes, Outputs)
     - -0.13 dB

The loop's share is a phase noise on the tone, within about f0 / 2Q of it. The design notes,
section Model, give every corner and derive the equations.

HD3 and the noise are figures of the model. Its HD3 comes from the OTAs' measured transfer
curve and its noise from each OTA's .noise, both through the biquad's equations; no transient
of the transistors resolves them in CI.

Curves
------

The curves are made by ``make datasheet-plots`` (``tools/datasheet.py``), which runs the trim
and model benches at the three corners with 30 mismatch samples at each. The ones below are
from its run at 1cd3f22, on the earlier 20-half core, and were not drawn again for the present
core: the target needs about 90 trim runs. The present core's figures are in the table above
and in the design notes.

.. image:: img/response.png

The response after trim at 27 C. The three corners trim to codes 16 (tt), 26 (slow) and 4
(fast), with f0 at 1.985, 2.012 and 2.000 MHz.

.. image:: img/f0_temperature.png

f0 against temperature with the code set at 27 C, from the transistors (dots) and from the
model (crosses). The shaded band is the specification's +-2 % about 2.00 MHz.

.. image:: img/f0_mismatch.png

f0 error at -40 and 125 C over 30 mismatch samples at tt, each trimmed at 27 C.

.. image:: img/otacore.png

The drawn core (``make layout-png``), 612 um wide with its Q decode, 59161 um2: 24 OTA halves
in mirrored pairs about the centre, a dummy column at each end and the decode beyond the right
one.

Trim procedure
--------------

The trim is set once, at 27 C, from one sweep taken at code 16:

1. Apply TRIM = 10000 (code 16) and QSEL = 00 (Q = 2), and let the loop settle (20 us from
   power-up at most).
2. Sweep V(OUT)/V(IN) through the passband, with at least 20 points covering the peak and
   both -3 dB edges, and write the sweep file below.
3. Run ``python -m vitaltrack.trim SWEEP.csv``. It prints f0 at code 16 and the code, and
   exits non-zero for a record it cannot use, a response that no part gives in the Q = 2 mode
   (a magnitude in dB, a sweep in another Q setting) or a part outside the trim range.
4. Apply the code for the life of the part.

.. list-table::
   :header-rows: 1

   * - Part of the file
     - Content
   * - comment lines
     - any number, each starting with ``#``
   * - header
     - the one line ``frequency_hz,magnitude``
   * - rows
     - frequency in Hz, then the magnitude of V(OUT)/V(IN) as a ratio, one point a row
   * - order
     - ascending or descending frequency

The procedure takes f0 as the geometric mean of the -3 dB edges and inverts the model's
f0(code) law, in which the loop's step error falls as the current rises with the code
(design notes, Model). An empty, truncated, garbled or non-numeric file, a sweep without both
edges and a sweep whose peak lies at its end are refused with a message that names the line
or the fault.

Application notes
-----------------

- **VREF.** The reference string draws 5 uA. The step and the target are both taken from the
  string, so VREF sets the 50 mV step and the common mode but not k, and its +-2 % and its
  noise move gm mainly through the step's error. Drive it from 1 kOhm or less.
- **IBIAS.** The IP sinks 10 uA into a diode-connected nfet. It biases the error amplifier, the
  buffers, the VCM buffer and the pfet cascode gate, but not gm, which the loop sets.
- **VCM.** The pin is a buffered copy of the string's midpoint. Its load may be up to 100 pF
  and 1 uA, and it must not be tied to another supply; the step and the target are taken from
  the string, not from the pin, so its load does not move f0.
- **Inputs.** INP and INN must sit at VCM, each driven from 1 kOhm or less. The passband gain,
  buffers included, is about +0.5 dB (trim bench on the extracted core, CI run on 161fe18),
  and 100 mVpp differential is the largest input for which the filter's headroom is kept at
  every corner (headroom bench, schematic core).
- **Outputs.** OUTP and OUTN are source followers with 20 uA sinks, common mode about 0.45 V,
  for 5 pF each. Into 5 pF the buffers fall 3 dB at 12.75 MHz at tt, 27 C and 10.52 MHz at tt,
  125 C, and at 10.30 MHz at the least, at slow, 125 C (the buffer's own row, on its extraction,
  CI run on 993c7b2). A larger load lowers that pole about in the ratio of 5 pF to the load,
  since the pole is the followers' gm into the load (an estimate; no other load was simulated),
  and tilts the passband.
- **Trim pins.** Static CMOS levels, held for the life of the part.
- **Layout.** Every leaf is drawn and extracted: the OTA core (59161 um2), the capacitor array
  (103337 um2), the reference string with R_ref (48273 um2), the error amplifier (48004 um2),
  the VCM buffer (11085 um2), the bias cell (3706 um2), the output buffers (1357 um2) and the
  power-down holds (461 um2), 275384 um2 in all before assembly (signoff's area figures, CI run
  on 423190b). C1, C2 and the FSEL bank are sized for the core's and the array's extracted
  wiring, and the wires between the leaves are estimated (30 fF on each BP node, 15 fF on each
  LP node) until the macro is assembled, so those wires must stay short.
