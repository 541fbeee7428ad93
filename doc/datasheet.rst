gursk datasheet
===============

gursk is a second-order Butterworth low-pass filter for the input of a telemetry ADC on
IHP SG13G2. It runs from 3.0 V to 3.6 V over -40 C to 125 C and needs no external bias. The
cutoff is set by three static select pins in eight linear steps around 1 MHz, and it follows an
on-chip rppd resistor and the MIM capacitors rather than the MOS thresholds.

Every figure here is from simulation of the schematic with estimated wire loads. None is from
an extracted layout, because the core is not drawn yet. The tables come from the
``signoff run signoff/gursk.toml`` that ``.ci/run`` made on a clean clone of commit 2e39617
(SIGNOFF OPEN, five corners), and the curves from ``make plots`` (``signoff sim``, tt, 3.3 V,
27 C). Where a figure comes from another run, the text names it.

Operation
---------

Drive ``vin`` from a source of 1 kohm or less whose DC level is ``vref``. The filter's
internal nodes take their DC level from ``vin``, so an input far from ``vref`` moves the gain
stage off its design point. ``vref`` is the gate and drain of a diode with tens of kohm of
output resistance. Load it with nothing, or buffer it, because any current drawn from it
shifts the level that it gives.

``vout`` sits about 1.0 V above ``vin`` (2.06 V at tt, 2.38 V at ss_hot_bcs). The passband
gain is 4.0 dB, so a signal of 200 mVpp at the input leaves about 320 mVpp at the output.

The pole Q is 0.707 within 2.2% at code 4 over the five corners, and within 1% over the eight
codes at tt, so the response is maximally flat at every code. The feedback capacitor C1 is
about 6% larger than C2 to reach that Q against the device capacitance on the two filter nodes.

Select pins
-----------

The code is ``sel2 sel1 sel0`` as a binary number. Each step adds one PPN unit to each side of
both floating resistors, so the conductance is proportional to 5 + code. A group is switched
in the drains of its units, so the bias lines see the same load at every code. The pins are
static inputs and must be held at full CMOS levels.

.. list-table:: Cutoff (MHz) at each code, codes bench
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.564
     - 0.667
     - 0.769
     - 0.867
     - 0.965
     - 1.058
     - 1.151
     - 1.240
   * - ss_cold
     - 0.463
     - 0.550
     - 0.634
     - 0.717
     - 0.798
     - 0.876
     - 0.954
     - 1.029
   * - ff_hot
     - 0.708
     - 0.836
     - 0.961
     - 1.083
     - 1.204
     - 1.319
     - 1.432
     - 1.542
   * - ss_hot
     - 0.475
     - 0.562
     - 0.647
     - 0.730
     - 0.813
     - 0.892
     - 0.970
     - 1.046
   * - ss_hot_bcs
     - 0.692
     - 0.817
     - 0.939
     - 1.058
     - 1.178
     - 1.291
     - 1.402
     - 1.509

The steps are nearly equal in frequency, about 0.1 MHz at tt, and the span from code 0 to
code 7 is 2.18 to 2.22, below the unit ratio of 2.4. The device capacitance of the units that
are on grows with the code, and the 1 kohm source and the follower's output resistance weigh
more at high codes. The codes bench takes each cutoff 3 dB below the gain at 100 kHz, while the
ac bench takes it 3 dB below the gain at 10 kHz. Code 4 therefore reads 0.965 MHz here and
0.947 MHz in the electrical characteristics at tt, and the difference is the passband droop.

A code change glitches the output briefly. The switched units keep their Mn3 on the resistors'
mid node and dump their Mp1 current there when off, so the bias lines carry no charge from a
change. From code 0 to code 7 (``signoff sim`` of the codechange bench, schematic) the output
moves by 39 to 66 mV and is back within 5 mV of its new level 0.4 to 0.6 us after the change
at tt, ss_cold, ff_hot and ss_hot_bcs. The Mn3 line moves by 0.13 mV at most, so every unit
current and the cutoff hold their steady values right after the change.

.. figure:: response.png

   Response from the 1 kohm source to ``vout`` with a 2 pF load, at the eight codes.

Above its notch, between 5 and 10 MHz, the response rises again, to about 25 dB below the
passband at 100 MHz at code 4. The feedback capacitor couples the input straight to ``vout``,
where only the follower's output resistance holds it (0.59 kohm at ss_hot_bcs, ``signoff sim``
of the follower bench). If your ADC samples fast enough to fold signals from above 20 MHz, add
attenuation there. The project's 30 MHz row (53 dB) is missed by about 25 dB and stays on the
open list.

Electrical characteristics
--------------------------

At code 4, with a 1 kohm source and a 2 pF load. The corners are tt (tt, 3.3 V, 27 C), ss_cold
(ss, 3.0 V, -40 C, slow passives), ff_hot (ff, 3.6 V, 125 C, fast passives), ss_hot (ss,
3.0 V, 125 C, slow passives) and ss_hot_bcs (ss, 3.0 V, 125 C, fast passives). The table
names each row of the sign-off, and the README gives their limits.

.. include:: results.rst

The rows mean the following. The cutoff is the -3 dB point against the gain at 10 kHz, and q
is the pole Q from a second-order fit of the response between fc/20 and 1.2 fc. The noise is
integrated from 10 Hz to 10 MHz. THD is for a 200 mVpp input at 100 kHz. The function row is
the rejection of a 4 MHz tone against a 100 kHz tone from power-up, the stability row the
overshoot of a 20 mV step at code 7, and the startup row the time from the end of the supply
ramp until ``vout`` holds within 5 mV. The supply row is the largest of the eight codes at tt.
unit_current is the worst unit of both resistors against the replica that sets the Mn3 line,
over the eight codes. Gain under mismatch is 30 fixed-seed samples at tt.

Of the 156 uV of output noise at tt, the gain stage gives 119 uV, R2 71 uV, the reference
56 uV, R1 32 uV, the follower 25 uV, the bias 13 uV and the 1 kohm source 6 uV (noise bench,
same run). PSRR is the stretch goal of the specification, about 30 dB against 40 dB.

.. figure:: noise.png

   Output noise density at code 4. Below about 1 kHz the density rises as 1/f, so flicker
   noise dominates there.
