gursk datasheet
===============

gursk is a second-order Butterworth low-pass filter for the input of a telemetry ADC on
IHP SG13G2. It runs from 3.0 V to 3.6 V over -40 C to 125 C and needs no external bias. The
cutoff is set by three static select pins in eight linear steps around 1 MHz, and it follows an
on-chip rppd resistor and the MIM capacitors rather than the MOS thresholds.

Every figure here is from simulation of the schematic with estimated wire loads. None is from
an extracted layout, because the core is not drawn yet. The tables come from the
``signoff run signoff/gursk.toml`` recorded in the README, and the curves from ``make plots``
(``signoff sim``, tt, 3.3 V, 27 C).

Operation
---------

Drive ``vin`` from a source of 1 kohm or less whose DC level is ``vref``. The filter's
internal nodes take their DC level from ``vin``, so an input far from ``vref`` moves the gain
stage off its design point. ``vref`` is the gate and drain of a diode with tens of kohm of
output resistance. Load it with nothing, or buffer it, because any current drawn from it
shifts the level that it gives.

``vout`` sits about 1.06 V above ``vin`` (2.15 V at tt). The passband gain is 4.0 dB, so a
signal of 200 mVpp at the input leaves about 320 mVpp at the output.

Select pins
-----------

The code is ``sel2 sel1 sel0`` as a binary number. Each step adds one PPN unit to each side of
both floating resistors, so the conductance is proportional to 5 + code. The pins are static
inputs and must be held at full CMOS levels.

.. list-table:: Cutoff (MHz) at each code
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.473
     - 0.584
     - 0.709
     - 0.842
     - 1.008
     - 1.174
     - 1.368
     - 1.576
   * - ss_cold
     - 0.409
     - 0.501
     - 0.603
     - 0.711
     - 0.842
     - 0.974
     - 1.124
     - 1.282
   * - ff_hot
     - 0.513
     - 0.651
     - 0.794
     - 0.971
     - 1.152
     - 1.385
     - 1.632
     - 1.942

The codes bench takes each cutoff 3 dB below the gain at 100 kHz, while the ac bench in the
table further down takes it 3 dB below the gain at 10 kHz. Code 4 therefore reads 1.008 MHz
here and 0.987 MHz there at tt, and the difference is the passband droop.

A code change glitches the output. Switching a group shares charge between its gate lines, the
resistors' mid nodes and their two bias lines, and the lines recover through their filters.
From code 3 to code 4 (``signoff sim`` of the codechange bench, schematic) the output swings
by 0.46 to 0.65 V and is back within 5 mV of its new level after 27 us at tt, 34 us at ss_cold
and 154 us at ff_hot. Treat the output as invalid for that long after a change.

.. figure:: response.png

   Response from the 1 kohm source to ``vout`` with a 2 pF load, at the eight codes.

Above its notch, between 5 and 10 MHz, the response rises again, to about 22 dB below the passband at 100 MHz.
The feedback capacitor couples the input straight to ``vout``, where only the follower's
0.73 kohm output resistance holds it. If your ADC samples fast enough to fold signals from
above 20 MHz, add attenuation there.

Electrical characteristics
--------------------------

At code 4, with a 1 kohm source and a 2 pF load.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Cutoff (-3 dB)
     - 0.987
     - 0.825
     - 1.130
     - MHz
   * - Passband gain at 10 kHz
     - 3.99
     - 3.62
     - 4.38
     - dB
   * - Passband droop, 10 kHz to 100 kHz
     - 0.13
     - 0.13
     - 0.13
     - dB
   * - Attenuation at 10 MHz
     - 41.9
     - 37.4
     - 46.0
     - dB
   * - Attenuation at 30 MHz
     - 28.7
     - 27.3
     - 29.7
     - dB
   * - THD, 200 mVpp at 100 kHz
     - -47.2
     - -49.5
     - -49.4
     - dBc
   * - Output noise, 10 Hz to 10 MHz
     - 131
     -
     -
     - uV rms
   * - Supply current, code 7
     - 323
     -
     -
     - uA
   * - PSRR at 100 kHz, input-referred
     - 29.3
     - 28.6
     - 29.6
     - dB
   * - Start-up, end of supply ramp to vout within 5 mV
     - 13.2
     - 14.4
     - 20.8
     - us
   * - Step overshoot, code 7
     - 1.1
     - 0.7
     - 1.8
     - %
   * - vref
     - 1.087
     - 1.076
     - 1.162
     - V

The corners are tt (3.3 V, 27 C), ss_cold (slow MOS and passives, 3.0 V, -40 C) and ff_hot
(fast MOS and passives, 3.6 V, 125 C).

.. figure:: noise.png

   Output noise density at code 4. Below about 1 kHz the density rises as 1/f, so flicker
   noise dominates there.
