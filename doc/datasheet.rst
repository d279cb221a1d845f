vitaltrack datasheet
====================

vitaltrack is a band-pass filter macro for inductive-position sensor chips, centred at
2.00 MHz with a Q of 2. It is a fully differential gm-C biquad in SKY130 1.8 V devices, for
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
                    +----------------------------^-----------------|------------------+
                                                 | Vg (every OTA tail)
     VREF --> refnet: S+/S-, T+/T- (TRIM0..4) --> erramp <---------+
              VCM midpoint --> vcmbuf --> VCM pin
     IBIAS --> bias: cascode gates, erramp and buffer sinks

The four filter OTAs form a two-integrator loop. The damped integrator carries 8 pF a side
and the other 2 pF a side, so f0 = gm/(2 pi 4 pF) and Q = 2. Six replica OTAs see a 50 mV
step taken from the reference string and drive R_ref. The error amplifier compares their
output with a target tap of the same string and moves the common tail gate Vg until the two
are equal, which sets gm = k/R_ref in every OTA. The trim selects the target tap,
k = 1.027 x 1.022^(code - 16), so a code moves f0 by about 2.14 %.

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
     - set at 27 C, held for life

RESULTS_PLACEHOLDER
