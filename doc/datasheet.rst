gursk datasheet
===============

gursk is a second-order Butterworth low-pass filter for the input of a telemetry ADC on
IHP SG13G2. It runs from 3.0 V to 3.6 V over -40 C to 125 C and needs no external bias. The
cutoff is set by three static select pins in eight linear steps around 1 MHz, and it follows an
on-chip rppd resistor and the MIM capacitors rather than the MOS thresholds.

Every figure here is from simulation with the core, both floating resistors and the gain
stage, extracted from its layout, and the other blocks as schematics with estimated wire loads,
unless the text says otherwise. The tables come from the ``signoff run signoff/gursk.toml``
that ``.ci/run`` made on a clean clone of commit d063471 (SIGNOFF OPEN, five corners), and the
transistor curves from ``make plots`` (``signoff sim``, tt, 3.3 V, 27 C, same circuits). The
figures marked as model come from the Verilog-A model (model/gursk.va) through ``make records``
on the circuits and model of that commit, with the parameters that its bench fitted at each
corner. Where a figure
comes from another run, the text names it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``vin``
     - Input
     - Signal input, centred on ``vref``. Drive it from a source of 1 kohm or less.
   * - ``vout``
     - Output
     - Filter output, about 2.06 V DC at tt and up to 2.38 V at 3.0 V and 125 C. Loads up to
       2 pF are characterised.
   * - ``vref``
     - Output
     - Signal level, about 1.09 V at tt, from a diode with 55 to 65 kohm of output
       resistance at 10 kHz (model bench). Buffer it before it drives anything.
   * - ``sel0``, ``sel1``, ``sel2``
     - Input
     - Cutoff code, static 0/``vdd`` CMOS levels, ``sel2`` the most significant bit.
   * - ``vdd``, ``vss``
     - Supply
     - 3.0 V to 3.6 V, -40 C to 125 C.

Operation
---------

Drive ``vin`` from a source of 1 kohm or less whose DC level is ``vref``. The filter's
internal nodes take their DC level from ``vin``, so an input far from ``vref`` moves the gain
stage off its design point. ``vref`` is the gate and drain of a diode with tens of kohm of
output resistance. Load it with nothing, or buffer it, because any current drawn from it
shifts the level that it gives.

``vout`` sits about 1.0 V above ``vin`` (2.06 V at tt, 2.38 V at ss_hot_bcs). The passband
gain is 4.0 dB, so a signal of 200 mVpp at the input leaves about 320 mVpp at the output.

The pole Q is 0.688 to 0.711 at code 4 over the five corners, and within 3.8% of 0.707 over
the eight codes at tt, so the response is close to maximally flat at every code. The feedback
capacitor C1 is about 6% larger than C2 to reach that Q against the device capacitance on the
two filter nodes. The drawn resistors' wiring and wells add capacitance there, which leaves Q
about 1.6% under the schematic's.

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
     - 0.550
     - 0.650
     - 0.749
     - 0.845
     - 0.942
     - 1.033
     - 1.124
     - 1.212
   * - ss_cold
     - 0.454
     - 0.538
     - 0.620
     - 0.701
     - 0.782
     - 0.858
     - 0.935
     - 1.009
   * - ff_hot
     - 0.677
     - 0.799
     - 0.919
     - 1.035
     - 1.153
     - 1.263
     - 1.373
     - 1.479
   * - ss_hot
     - 0.461
     - 0.544
     - 0.626
     - 0.707
     - 0.788
     - 0.864
     - 0.941
     - 1.015
   * - ss_hot_bcs
     - 0.666
     - 0.785
     - 0.903
     - 1.017
     - 1.134
     - 1.242
     - 1.351
     - 1.455

The steps are nearly equal in frequency, about 0.1 MHz at tt, and the span from code 0 to
code 7 is 2.19 to 2.22, below the unit ratio of 2.4. The device capacitance of the units that
are on grows with the code, and the 1 kohm source and the follower's output resistance weigh
more at high codes. The codes bench takes each cutoff 3 dB below the gain at 100 kHz, while the
ac bench takes it 3 dB below the gain at 10 kHz. Code 4 therefore reads 0.942 MHz here and
0.914 MHz in the electrical characteristics at tt, and the difference is the passband droop.

A code change glitches the output briefly. The switched units keep their Mn3 on the resistors'
mid node and dump their Mp1 current there when off, so the bias lines carry almost no charge
from a change. From code 0 to code 7 (``signoff sim`` of the codechange bench on the circuits
of the tables, extracted core) the output moves by 47 to 72 mV and is back within 5 mV of its
new level 0.6 to 0.9 us after the change at tt, ss_cold, ff_hot and ss_hot_bcs. The Mn3 line
steps by 0.32 mV at most, at ss_cold, against 0.13 mV on the schematic of commit e8d16a5. In
the drawn resistor a, b and mid couple 25 fF onto that line.

.. figure:: codechange.png

   ``vout`` against its final level across a change from code 0 to code 7 at 80 us, with
   10 ns edges on the select pins (tt, extracted core, ``make plots``). The peak is 56.5 mV and
   the output is back within 5 mV 0.77 us after the change. Its level then creeps by under
   1 mV over the next 10 us while the bias lines settle.

.. figure:: response.png

   Response from the 1 kohm source to ``vout`` with a 2 pF load, at the eight codes.

Above its notch, between 5 and 10 MHz, the response rises again. The section Stopband below
gives the floor that this leaves.

Power-up
--------

gursk needs no enable or reset. The bias core starts by itself whenever it carries no current,
from a supply ramp or with the supply already up, and the start-up circuit draws 0.09 to
0.25 uA once the core runs (hand runs at the five corners). While the internal ``start`` signal is high, bypasses short the
filters of the three bias lines so that they charge quickly. A timer then releases ``start``,
25 us after a 1 us ramp at tt in the bias block bench, but only once a copy of the reference's
signal-level branch shows that the supply leaves the reference enough headroom. On fast ramps the timer
also waits while the supply still rises faster than about 20 V/ms. On slower ramps ``start``
falls before the ramp ends, at 2.3 to 2.8 V of supply, where every bias line can already reach
its final value, so the output is settled when the supply arrives. At the ten crossings of
doc/crossings.rst ``start`` fell at 2.05 to 2.60 V on those ramps (extracted core).

.. list-table:: Time from the event until ``vout`` holds within 5 mV of its final level (us)
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ss_hot_bcs
   * - Restart, core held off with the supply up
     - 12.2
     - 13.1
     - 12.2
     - 20.0
     - 23.8
   * - 1 us ramp
     - 19.9
     - 23.9
     - 17.5
     - 27.9
     - 31.6
   * - 50 us ramp
     - 4.4
     - 10.7
     - 0
     - 15.1
     - 15.7
   * - 1 ms ramp
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 10 ms ramp
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Supply when ``start`` fell, 1 ms ramp (V)
     - 2.40
     - 2.48
     - 2.52
     - 2.66
     - 2.83
   * - Supply when ``start`` fell, 10 ms ramp (V)
     - 2.34
     - 2.36
     - 2.51
     - 2.65
     - 2.82

Each figure is from the same ``signoff run`` as the tables below (extracted core), with the
input centred on ``vref``. In the restart case the core is clamped off by the testbench from 2 us to
101 us with the supply steady, and the time counts from the release. On the 1 ms and 10 ms
ramps the source rises with the supply, and a zero means that ``vout`` was already settled when
the ramp ended. When the core stops, as in the restart case, ``start`` is raised again. A dip
of the supply that leaves the core running does not raise it, and the line filters then hold
the bias lines through it. A review deck of the bias with a stand-in reference saw ``vbp`` back
within 0.1 mV 50 us after dips to 2.2, 1.5, 0.8 and 0.3 V. Dips were not simulated on the whole
filter.

.. figure:: startup.png

   Start-up from a 1 us supply ramp at code 4 (tt, extracted core, ``make plots``). ``vout``
   climbs in steps while the bias and the reference come up, and holds
   within 5 mV of its final level from 20.9 us, while the internal ``start`` signal still keeps
   the line filters bypassed until 25.8 us.

Step response
-------------

A 100 mV input step at code 4 rises with about 1% of overshoot and then has a slow tail, which
an ADC that samples a step must allow for. The tail comes from the bias lines, which follow the
signal through the overlap of Mp1 and Mn3 above their filters' corner (16 to 31 kHz over the
corners, model bench) and return slowly. At tt (``make plots``, extracted core) the output is
within 1% of its final level 6.85 us after the step and within 0.1% after 18.82 us, where a
second-order Butterworth section at the same 0.913 MHz takes 1.8 us to 0.1% (by calculation).
The same coupling shows as a droop of 0.26 dB in the passband between 10 kHz and 100 kHz.

.. figure:: step.png

   Response to a 100 mV step at code 4, normalised to the step, and its error on a log scale
   (tt, extracted core, ``make plots``).

Electrical characteristics
--------------------------

At code 4, with a 1 kohm source and a 2 pF load. The corners are tt (tt, 3.3 V, 27 C), ss_cold
(ss, 3.0 V, -40 C, slow passives), ff_hot (ff, 3.6 V, 125 C, fast passives), ss_hot (ss,
3.0 V, 125 C, slow passives) and ss_hot_bcs (ss, 3.0 V, 125 C, fast passives). The table
names each row of the sign-off, and the README gives their limits.

.. include:: results.rst

The rows mean the following. The cutoff is the -3 dB point against the gain at 10 kHz, and q is
the pole Q from a second-order fit of the response between fc/20 and 1.2 fc. The noise is
integrated from 10 Hz to 10 MHz. THD is for a 200 mVpp input at 100 kHz. The function row is
the rejection of a 4 MHz tone against a 100 kHz tone from power-up, the stability row the
overshoot of a 20 mV step at code 7, and the startup row the time from the end of the supply
ramp until ``vout`` holds within 5 mV. The supply row is the largest of the eight codes at tt.
unit_current is the mean unit current of each resistor's Mp1 and of its Mn3 against the
replica that sets the Mn3 line, for the worse resistor and code. The three mismatch rows (gain, cutoff and Q) each hold 30 fixed-seed
samples at tt. The restart, ramp_1ms and ramp_10ms rows are the power-up cases above, and the
saturation row is the least margin above vdss of the bias and reference cascodes and of the
bias core's MP2.

Of the 154 uV of output noise at tt, the gain stage gives 118 uV, R2 70 uV, the reference
56 uV, R1 32 uV, the follower 25 uV, the bias 13 uV and the 1 kohm source 6 uV (noise bench,
same run). PSRR is the stretch goal of the specification, 28.1 to 29.7 dB against 40 dB.

.. figure:: noise.png

   Output noise density at code 4. Below about 1 kHz the density rises as 1/f, so flicker
   noise dominates there.

Stopband
--------

Above its notch the response rises again, and from 30 MHz to 100 MHz the attenuation stays
between about 25 and 29 dB.
The feedback capacitor C1 hands the input current straight to ``vout``, where only the
follower's output resistance, 0.52 to 0.65 kohm over the corners (model bench), holds it. The
sign-off's rows at code 4 read 35.6 to 42.5 dB at 10 MHz, which meets the project's 34 dB, and
27.3 to 28.7 dB at 30 MHz, which misses the project's 53 dB at every corner and stands on the
open list. If your ADC samples fast enough to fold tones from above 20 MHz into its band, add
attenuation ahead of gursk or between gursk and the ADC.

The model carries the response to 100 MHz at every code and corner (doc/model_records.rst).
At code 4 it gives the least attenuation from 20 MHz to 100 MHz as 27.0 to 27.6 dB over the
corners. The model reads 1.4 to 1.5 dB more than the transistors at 30 MHz, 0.7 to 1.5 dB
more at 100 MHz and 1.6 to 2.1 dB more on the floor (model bench, same corners), so take the
transistors' floor, 25.2 to 25.7 dB, from the transistor responses of the model bench.

.. list-table:: Attenuation at code 4 against the 10 kHz gain (dB)
   :header-rows: 1

   * - Corner
     - 10 MHz, transistors
     - 30 MHz, transistors
     - 100 MHz, transistors
     - 20 to 100 MHz, transistors
     - 20 to 100 MHz, model
   * - tt
     - 38.0
     - 28.2
     - 26.6
     - 25.4
     - 27.5
   * - ss_cold
     - 35.6
     - 27.3
     - 26.6
     - 25.2
     - 27.2
   * - ff_hot
     - 42.5
     - 28.7
     - 26.7
     - 25.5
     - 27.6
   * - ss_hot
     - 36.1
     - 27.3
     - 27.0
     - 25.4
     - 27.0
   * - ss_hot_bcs
     - 41.1
     - 28.4
     - 27.0
     - 25.7
     - 27.4

Distortion against level
------------------------

The specification holds THD at 200 mVpp, where the sign-off reads -54.9 to -58.2 dBc. The model
carries the level up to 400 mVpp at 100 kHz, code 4, at the five corners (``make records``,
doc/model_records.rst). Up to 250 mVpp every corner stays under -53 dBc. At ss_hot_bcs, the
corner with the least headroom, the gain stage's transfer bends over from about 150 mV above its
input level (the model bench's sweep of the block), and THD reaches -47 dBc at 300 mVpp and -35
dBc at 400 mVpp.

.. figure:: thd_level.png

   THD against input level at 100 kHz, code 4, from the Verilog-A model at the five corners.

At 200 mVpp the model reads 0.6 to 2.5 dB less distortion than the transistors: -56.0, -58.1,
-55.6, -59.1 and -59.3 dBc against -54.9, -55.6, -55.0, -57.7 and -58.2 dBc at tt, ss_cold,
ff_hot, ss_hot and ss_hot_bcs. Most of the second harmonic comes from the floating resistors,
whose unit current moves with their common level and mixes with the signal across them, and
the model holds that mixing from a block fit at 100 kHz.

Behavioural model
-----------------

model/gursk.va is a Verilog-A model of the whole filter for OpenVAF, with the pins of the
macro. Compile it with ``make model`` (build/model/gursk.osdi), load it in ngspice with
``pre_osdi``, and instantiate it through the ``gursk`` subcircuit that the model bench writes
for each corner (build/signoff/gursk.sim.model/spec/model/CORNER/gursk_model.spice after
``make sim BENCH=model CORNER=...``), which sets every parameter.

The model holds the two floating resistors as pairs of weak-inversion sides with one current a
code, their terminal, mid and gate capacitances, the unit current's dependence on the
resistor's common level, and the bias lines that follow the terminals above their corner. It
holds the gain stage's transfer under a soft top with its inner pole and output resistance, the
follower's transfer, output conductance and gate capacitance, the top level's capacitors and
node loads, and ``vref`` as a level behind its output resistance. It gives no noise, draws no
supply current, and does not model start-up or the supply.

Every parameter comes from block simulations at the corner of the run: the resistor at the
eight codes with the real bias, reference and select cells, the gain stage loaded by the
follower, and each MIM capacitor of the top level. The model bench then simulates the model
and the whole filter with the core extracted and compares them at code 4 (``make records``
runs of the model bench, the same circuits as the tables).

.. list-table:: Model against the transistors at code 4
   :header-rows: 1

   * - Corner
     - Cutoff, model (MHz)
     - Cutoff, transistors (MHz)
     - Cutoff error (%)
     - Gain error (dB)
     - Q, model
     - Q, transistors
   * - tt
     - 0.917
     - 0.913
     - 0.43
     - 0.0003
     - 0.702
     - 0.694
   * - ss_cold
     - 0.762
     - 0.758
     - 0.56
     - 0.0025
     - 0.696
     - 0.688
   * - ff_hot
     - 1.124
     - 1.121
     - 0.31
     - 0.0002
     - 0.716
     - 0.707
   * - ss_hot
     - 0.770
     - 0.768
     - 0.32
     - 0.0005
     - 0.718
     - 0.711
   * - ss_hot_bcs
     - 1.109
     - 1.107
     - 0.19
     - 0.0008
     - 0.717
     - 0.709

The specification holds the model's cutoff within 3% of the transistors' at each corner. The
model's Q reads 1.0% to 1.3% high, and its attenuation 0.7 to 2.1 dB high from 20 to 100 MHz.

Layout
------

The core, both floating resistors and the gain stage, is drawn in Magic from the kit's device
generators by the scripts in layout/, and ``make layout`` builds its GDS. Each drawn cell passes
the kit's DRC and matches its schematic (the configurations signoff/gursk_fres.toml and
signoff/gursk_gain.toml), and every filter bench of the sign-off simulates both cells as
extracted, with capacitance only. The bias, reference, select logic, follower and the MIM
capacitors are not drawn, and stay schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - gursk_fres (one resistor, two per filter)
     - 269.6 um x 25.4 um
     - 6843 um2
   * - gursk_gain
     - 142.2 um x 23.5 um
     - 3347 um2

.. figure:: gursk_fres.png

   gursk_fres. Each of the 24 columns is one unit: Mn3 at the bottom, Mp2 in an n-well on its
   own terminal, the switches of a switched unit above it, and Mp1 in the vdd well at the top. The columns of the two
   sides and of each code group are interleaved so that every group and both sides share one
   centroid. The Mp2 gate lines run between the a and b tracks to keep the two terminals
   apart, and the enable lines run on metal4 over the Mp1 row, away from mid and the Mp1 line.

.. figure:: gursk_gain.png

   gursk_gain. The lower row holds the cell 1 load xmpa and the cell 2 diode xmpd in one vdd
   well, in groups of six fingers in the order AADAADADAADAA. The upper row holds xmpb and xmpi
   in wells on their own sources, in pieces placed symmetrically about the same centre. Every
   row ends in dummies. xmn1 and xmnl sit at the ends in their own substrate rings.

Each resistor terminal carries the n-well junction of its twelve Mp2 wells (1326 um2 with
515 um of edge), which neither the extraction nor the transistor model holds. The top level adds
0.24 pF on each terminal for it. The pictures come from ``make layout-png``.

Mismatch
--------

``make mismatch`` ran 200 fixed-seed mismatch samples of the ac bench at tt, code 4, on the
circuits of commit cc78d57 with the core extracted (doc/mismatch.rst holds the full table).
Every sample met the specification's limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst sample
     - Margin to the limit
   * - Passband gain
     - 3.972 dB
     - 0.022 dB
     - 3.924 dB
     - 0.42 dB
   * - Cutoff
     - 0.915 MHz
     - 0.022 MHz (2.4%)
     - 0.849 MHz
     - 0.15 MHz
   * - Pole Q
     - 0.694
     - 0.0021
     - 0.690
     - 0.018

Mismatch spreads the cutoff by 2.4% (one sigma) on top of the corners. A review deck of one
resistor read the same sigma, 2.4%, for the unit current copied from the bias line.

Crossings
---------

``make crossings`` ran the short benches and every block bench at ten crossings of process,
supply, temperature and passives that the five corners do not reach (doc/crossings.rst, on the
circuits and benches of commit cc78d57). The filter benches there simulate the extracted core,
and the block benches, which probe devices by name, the schematic. Every row is met except the
30 MHz stopband, which is missed at every corner as well. At fs, 3.0 V, -40 C the resistors'
mid node clears Mn3's saturation by 0.128 V at the 100 mV signal peak (fres block bench,
schematic), less than the 0.15 V that the design keeps elsewhere, and THD there is -56.6 dBc.
The cutoff spans 0.76 to 1.11 MHz over the crossings.

Limits of use
-------------

The figures above hold only inside the conditions below. Nothing outside them was simulated
unless the text says so.

``vref`` loading
   ``vref`` has 55 to 65 kohm of output resistance at 10 kHz over the corners (model bench),
   so 1 uA drawn from it moves it by about 60 mV and the whole signal path with it. Load it
   with nothing but a buffer's gate.

Input level
   Centre ``vin`` on ``vref``. The gain stage's input runs at the level of ``vin``, so an
   offset above ``vref`` takes headroom from the top of the swing one for one, at ss_hot_bcs
   first. Keep the signal at 300 mVpp or less for -40 dBc at every corner. The specification's
   200 mVpp gives -54.9 to -58.2 dBc.

Source
   The filter is characterised with a 1 kohm source. The source resistance adds to R1
   (14.7 kohm at code 4, tt), so a larger one lowers the cutoff and moves the Q.

Load and sampling
   Loads up to 2 pF are characterised, and the output resistance is 0.52 to 0.65 kohm. The
   kick-back of an ADC's sampling capacitor into ``vout`` was not simulated.

Stopband floor
   Above 20 MHz the attenuation stays near 25 dB (Stopband). Tones there are not rejected as
   a second-order section would reject them.

Settling
   After a step the output reaches 1% in 6.9 us and 0.1% in 18.8 us at tt, far slower than
   its cutoff suggests (Step response).

Select pins
   The pins are static. A change glitches the output by up to 72 mV for under 1 us (Select
   pins).

Supply
   3.0 V to 3.6 V. PSRR at 100 kHz is 28.1 to 29.7 dB, so ripple on ``vdd`` reaches ``vout``
   about 30 dB down.
