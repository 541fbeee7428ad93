Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand and with small nodal solutions. A second reading of the plan added three more
cases. The table keeps each finding with its failing case, its severity, the fix that went into
the design (or the reason for none) and the run that covers it. Present results are from
the ``signoff run`` on the schematic at tt, ss_cold and ff_hot that fills the results table of
the README, unless the entry names a block bench or a hand run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 14 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Present result
   * - 1
     - A follower of 0.5 mS (2 kohm) in series with C1 and the 2 pF load pulls the code 4
       cutoff from 0.93 to 0.81 MHz and the code span to 1.97.
     - Breaks cutoff and span
     - Follower gm of 1 mS or more at every corner, five always-on units, cutoff designed with
       the source, the follower and the load in the loop.
     - ac and codes rows, follower block bench
     - Ro 0.70 to 0.77 kohm; span 3.1 to 3.8; met
   * - 2
     - Mp2 near moderate inversion leaves the mid node at 0.25 V, Mn3 in triode, 0.6 to 1.4 dB of
       gain lost and HD2 of -16 to -26 dBc.
     - Breaks gain and THD
     - Mp2 in weak inversion (80u/0.5u), mid at least 0.15 V above Mn3's saturation with the
       100 mV peak. vref raised to 1.09 V at tt with a narrower diode.
     - Resistor block bench (margin), gain and thd rows
     - Margin 0.18 V at ss_cold, 0.28 V at tt; gain and THD met
   * - 3
     - A strong-inversion constant-gm current makes overdrives grow as T^1.7. The reference's
       overdrive falls to 0.21 V at -40 C (THD -36 to -40 dBc) and the follower runs out of
       headroom at ss, 3.0 V, 125 C.
     - Breaks THD at ss_cold, headroom at a crossing
     - Weak-inversion core (PTAT current), long-channel gain cells. The follower's source also
       has its own bias line (case B below).
     - thd row at ss_cold, follower_peak row
     - THD -49.5 dBc at ss_cold; follower gain 0.994 at ss, 3.0 V, 125 C
   * - 4
     - Mp1 and Mn3 referred to diodes at other drain voltages differ by 4 to 7% through DIBL,
       which skews R1 and R2 and moves the cutoff by 11%.
     - Degrades cutoff margin
     - Long-channel Mp1 and Mn3. The resistors' Mp1 line (vbpr) is now copied back from the Mn3
       line in the reference, with the Mn3 copies held at the mid level by a cascode, so Mp1
       and Mn3 carry the same current by construction.
     - Resistor and reference block benches, ac bench (n2 - vin)
     - Imbalance under 1% at every corner; n2 - vin about -1 mV
   * - 5
     - Line noise through Mp1 and Mn3, and Mp1 and Mn3 current noise in the ladder, give 84 to
       210 uV at the output.
     - Breaks noise
     - Low-gm Mp1, lines filtered, and every Mp1 on a line that follows the Mn3 line, so line
       noise cancels at the terminals (see the design notes).
     - noise row, with each block's share printed
     - 131 uV at tt; met
   * - 6
     - Line filters slow enough for noise need about 550 us to settle, against 50 us.
     - Breaks start-up
     - A start signal closes a bypass across each filter resistor until the core has settled.
     - startup row, fast and slow ramps
     - 13 to 21 us; met
   * - 7
     - The cutoff budget did not close by its own arithmetic.
     - No margin
     - Budget rebuilt. The capacitors were then sized on the simulated circuit (6.5 pF each).
     - cutoff row
     - 0.82 to 1.13 MHz; met
   * - 8
     - The gain budget left out the ladder loss 8(gds1 + gds3)/gm2 and the follower's spread.
     - Breaks gain with short sources
     - Long-channel sources. The loss is printed by the resistor bench.
     - gain row, resistor block bench
     - Loss 0.5 to 0.7%; gain 3.62 to 4.38 dB; met
   * - 9
     - A bench that returns its 1 kohm source to the vref pin adds vref's 15 kohm to R1.
     - Breaks cutoff if wired so
     - Benches load vref with nothing and set the source's DC from vref's operating point.
     - Every bench
     - Read in every deck
   * - 10
     - Mp1's output conductance couples the supply into the ladder, PSRR near 27 to 33 dB.
     - Misses the stretch row
     - Long-channel Mp1; the vbn filter resistors' gates moved off vdd.
     - psrr row (stretch)
     - 28.6 to 29.6 dB; missed, printed
   * - A
     - C1 feeds the input straight to vout above a few MHz, where only the follower's output
       resistance holds it. The 4 MHz test tone sits near the notch where the two paths
       cancel, so it reads well, while 30 MHz is about 30 dB short of a second-order roll-off.
     - Weak anti-alias stopband
     - Still open. By hand estimate, a follower ten times stronger does not fit the 400 uA
       supply limit.
       Stopband rows at 10 and 30 MHz were added at every corner.
     - stopband_10mhz and stopband_30mhz rows
     - 37 to 46 dB at 10 MHz (met); 27 to 30 dB at 30 MHz (missed, listed)
   * - B
     - The follower's current source on vbp has Mp1's overdrive, which grows to about 0.75 V at
       125 C. At ss, 3.0 V and 125 C it leaves saturation at the signal peak.
     - Gain error and distortion at a crossing
     - The follower's source runs from its own diode at about 0.2 V of overdrive. With the
       source on vbp the follower's gain at that peak was 0.921 in a hand run; with its own
       line it is 0.994.
     - follower_peak row (125 C, 3.0 V, every process corner)
     - 0.994 or more; met
   * - C
     - No planned run judges cutoff and noise on the extracted netlist, so an extraction loss
       larger than the budget's 3% would go unseen.
     - Cutoff and noise unverified on layout
     - Not built yet. When the core is drawn, a configuration of kind analog will run the
       whole filter's ac and noise benches with the extracted gursk_fres and gursk_gain, held
       to the same limits.
     - drawn_core on the open list
     - Open
