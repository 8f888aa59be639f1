LICA datasheet
==============

.. Written by doc/datasheet.py from a whole sign-off run; edit the script, not this file.

LICA is a 3 to 5 GHz wideband low-noise amplifier on IHP SG13G2, a hard macro
for the receive path of a duty-cycled sub-6 GHz radio. It runs from one 1.2 V
supply, has a 50 ohm input match, drives a 50 ohm load with an output match
that trades S22 for input P1dB, and powers down when EN is low. Its wake-up is
specified in time, so the receiver can keep it off between bursts. The seven
coils of the input network, the stage loads and the output match are placed
outside the drawn core and belong to the chip.

Features
--------

- Two common-source cascode stages, the first inductively degenerated
- Series-parallel input network (a parallel L1-C1 tank in series with L2 and
  C2) and added gate-source capacitance, for a wideband 50 ohm input match
- Two-section LC output match into 50 ohm, with no output buffer, whose S22 is
  traded for input P1dB
- Bias from a 200 uA reference current through a mirror under a replica
  cascode
- Power-down by EN, which pulls the gates low and cuts the mirror and its
  reference
- One 1.2 V supply, with MIM decoupling inside the core
- Core of 391 by 228 um, with the coil ends on TopMetal2 pads
- Verilog-A model for ngspice with gain, input match, noise, compression and
  enable settling

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - RF input, 50 ohm, DC-blocked by C2
   * - RFOUT
     - out
     - RF output into 50 ohm, DC-blocked by C5 in the match
   * - EN
     - in
     - 1.2 V CMOS, high enables
   * - IREF
     - in
     - 200 uA reference current, cut inside the macro when EN is low
   * - VDD
     - supply
     - 1.2 V nominal
   * - VSS
     - supply
     - ground

The drawn core, lica_core, has the same pins plus t1, t2, s1, d1, d3 and mx,
the ends of the coils that do not return to VDD or VSS (see Integration).

Operating conditions
--------------------

The macro is specified over a supply of 1.08 to 1.32 V and a die temperature
of -40 to 85 C. Every figure is taken at the five corners below, which pair
slow transistors with low supply and worst-case passives, and fast transistors
with high supply and best-case passives. The crossings that these pairings
leave out are reported in Crossings of the corner ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS process
     - VDD
     - Temperature
     - Resistor, MIM, HBT corners
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typ, typ, typ
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs, wcs, wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs, wcs, wcs
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs, bcs, bcs
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs, bcs, bcs

Electrical characteristics
--------------------------

Min and Max are the least and greatest figure over the five corners, and Typ
is the figure at the typical corner (tt, 1.2 V, 27 C). A row that names one
corner, or the mismatch samples, gives only the figures that it has. Limits
are the specification's, and a stretch limit gates nothing. The source says
whether a figure comes from the extracted core with its coils, the schematic
with estimated wire loads, or the model, and which run made it (see Runs).

.. list-table::
   :header-rows: 1
   :widths: 18 22 7 7 7 14 6 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - S21, least
     - 3 to 5 GHz
     - 16.00
     - 17.11
     - 18.10
     - at least 15
     - dB
     - extracted core, run 1
   * - S21
     - 4 GHz
     - 19.72
     - 20.75
     - 21.83
     -
     - dB
     - extracted core, run 1
   * - S21 over mismatch
     - 4 GHz, 16 samples at typ
     - 20.37
     -
     - 21.59
     - at least 15
     - dB
     - extracted core, run 1
   * - S11, greatest
     - 3 to 5 GHz
     - -9.66
     - -9.04
     - -8.49
     - at most -7
     - dB
     - extracted core, run 1
   * - S22, greatest
     - 3 to 5 GHz
     - -2.38
     - -1.98
     - -1.49
     -
     - dB
     - extracted core, run 1
   * - S12, greatest
     - 3 to 5 GHz
     - -41.8
     - -40.3
     - -38.5
     -
     - dB
     - extracted core, run 1
   * - Noise figure, greatest
     - 3 to 5 GHz, 290 K source, coil loss included
     - 2.42
     - 3.16
     - 3.94
     - at most 4.5
     - dB
     - extracted core, run 1
   * - Noise figure
     - 4 GHz, 290 K source, coil loss included
     - 1.82
     - 2.36
     - 2.94
     - at most 3 at typ (stretch)
     - dB
     - extracted core, run 1
   * - Stability factor K, least
     - 0.1 to 20 GHz
     - 1.42
     - 2.12
     - 2.83
     - at least 1
     -
     - extracted core, run 1
   * - Stability measure B1, least
     - 0.1 to 20 GHz
     - 0.126
     - 0.181
     - 0.238
     - at least 0
     -
     - extracted core, run 1
   * - Gain of a settled tone
     - -40 dBm at 4 GHz
     - 19.66
     - 20.69
     - 21.78
     - at least 15
     - dB
     - extracted core, run 1
   * - Input 1 dB compression point
     - 4 GHz, slow corner only
     - -19.8
     -
     -
     - at least -20 at slow (stretch)
     - dBm
     - schematic, run 1
   * - Input 1 dB compression point
     - 4 GHz, five corners
     - -19.8
     - -16.3
     - -15.1
     -
     - dBm
     - schematic, run 5
   * - IIP3
     - 4 GHz, two tones
     - -10.5
     - -3.9
     - 1.5
     -
     - dBm
     - model, run 1
   * - IIP3, least
     - 3 to 5 GHz, two tones
     - -10.5
     - -3.9
     - 1.5
     -
     - dBm
     - model, run 4
   * - Supply power, enabled
     - IREF excluded
     -
     - 15.54
     - 18.30
     - at most 16 at typ
     - mW
     - extracted core, runs 1 and 3
   * - Supply current, powered down
     - EN low, reference cut
     -
     - 0.015
     - 0.332
     - at most 2 at fast
     - uA
     - extracted core, runs 1 and 3
   * - Wake-up time
     - EN rising to a -40 dBm 4 GHz output within 1 dB of settled
     - 110
     - 142
     - 170
     - at most 300
     - ns
     - extracted core, run 1
   * - Reference current
     - delivered by the bench mirror
     - 195.0
     - 199.3
     - 201.8
     -
     - uA
     - extracted core, runs 1 and 3
   * - IREF pin voltage
     - EN high
     - 0.613
     - 0.707
     - 0.788
     -
     - V
     - extracted core, runs 1 and 3
   * - Model S21 error
     - 4 GHz, against the transistors
     -
     - 0.22
     - 0.32
     - at most 1
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 3 to 5 GHz
     -
     - 0.32
     - 0.44
     -
     - dB
     - model, run 1
   * - Model S11 error, greatest
     - 3 to 5 GHz
     -
     - 0.86
     - 1.64
     -
     - dB
     - model, run 1
   * - Model S21 error
     - 2.4 GHz
     -
     - 0.43
     - 0.64
     -
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 6 to 9 GHz
     -
     - 0.41
     - 0.60
     -
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 2 to 8 GHz
     -
     - 1.36
     - 1.53
     -
     - dB
     - model, run 1
   * - Model noise figure error
     - 4 GHz, against the transistors
     -
     - 0.01
     - 0.02
     -
     - dB
     - model, run 1
   * - Model wake-up time
     - same fixture as the transistors
     - 120
     - 149
     - 180
     -
     - ns
     - model, run 1
   * - Core area
     - 390.7 by 228.2 um
     -
     - 89133
     -
     -
     - um2
     - layout, run 2

Supply power does not count the reference current, and its limit holds at the
typical corner only. The P1dB row stays on the schematic, as the specification
sets it, and its stretch limit is met.

IIP3 comes from the model, whose cubic is on M3's current as a function of its
gate voltage g3, read from the gain to d3 that a 4 GHz tone 8 dB and more
below P1dB loses (at reltol=1e-6). The IIP3 records give the model across the
band at every corner and six checks of it against the schematic's own
converged two-tone IIP3 at typical and slow, and Behavioural model gives the
model's form and agreement.

The model's IIP3 is not to be trusted where its check misses the schematic by
more than 1.5 dB: typ at 3.2 GHz, where it lies 4.8 dB under the schematic's,
so it is a lower bound there (model against the schematic with estimated wire
loads, run 4).

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - Run
     - Command
     - Date
     - Simulated
   * - 1
     - ``signoff run signoff/lica.toml`` (SIGNOFF PASS)
     - 2026-12-24
     - every row, with lica_core as the extracted core and the p1db bench on the schematic
   * - 2
     - ``signoff run signoff/lica_core.toml`` (SIGNOFF PASS)
     - 2026-12-24
     - DRC, LVS and extraction of lica_core, and its area
   * - 3
     - ``signoff sim signoff/lica.toml supply --corner typ,slow,slow_hot,fast,fast_cold``
     - 2026-12-24
     - the supply bench at the five corners, with lica_core as the extracted core
   * - 4
     - ``make iip3``
     - 2026-12-24
     - the model's two-tone IIP3 over frequency, and the schematic's at typical and slow
   * - 5
     - ``signoff sim signoff/lica.toml p1db --corner typ,slow,slow_hot,fast,fast_cold``
     - 2026-12-24
     - the p1db bench at the five corners, on the schematic

Curves
------

.. figure:: datasheet_sparam.png
   :width: 90%

   S21, S11 and S22 at the five corners, with the model dashed in S21.
   Extracted core with its coils, sparam bench of run 1 (2026-12-24). The band
   is shaded.

.. figure:: datasheet_nf.png
   :width: 90%

   Noise figure at the five corners, referred to a 290 K source. Extracted
   core with its coils, noise bench of run 1 (2026-12-24).

.. figure:: datasheet_wakeup.png
   :width: 90%

   Output amplitude of a -40 dBm 4 GHz tone, cycle by cycle from the 50%
   crossing of EN, with the model dashed in the same fixture. Extracted core
   with its coils, wakeup bench of run 1 (2026-12-24).

.. figure:: datasheet_compression.png
   :width: 90%

   Output power against available input power of a 4 GHz tone at the slow
   corner. Schematic with estimated wire loads, p1db bench of run 1
   (2026-12-24).

.. figure:: datasheet_iip3.png
   :width: 90%

   Two-tone IIP3 of the model against frequency at the five corners, run 4
   (2026-12-24).

Integration
-----------

The macro leaves the coils, the pads and their protection, the reference
current and the supply network to the chip. The benches model each of them as
described here, and a chip that differs must be simulated again.

Coils
~~~~~

The seven coils are lumped in the benches, each an inductance in series with
the resistance that gives a Q of 10 at 4 GHz at every temperature. The
resistor is noisy at the die temperature, so the noise figure includes the
coil loss. The values were tuned on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 8 18 14 20 40

   * - Coil
     - Between
     - Inductance (nH)
     - Series resistance at Q = 10 (ohm)
     - Role
   * - L1
     - rfin and t1
     - 0.526
     - 1.322
     - input tank with C1, resonant below the band
   * - L2
     - t1 and t2
     - 2.497
     - 6.276
     - input series coil, tunes the gate with L3
   * - L3
     - s1 and vss
     - 0.765
     - 1.923
     - source degeneration of M1
   * - L4
     - d1 and vdd
     - 3.551
     - 8.925
     - stage-1 load
   * - L5
     - d3 and vdd
     - 3.03
     - 7.615
     - stage-2 load
   * - L6
     - mx and vss
     - 7.27
     - 18.272
     - output match, shunt
   * - L7
     - mx and rfout
     - 0.28
     - 0.704
     - output match, series

L3 is the whole source inductance, since the extraction holds none. About 20
pH of it lies in the core's own route from M1 to s1, so the coil placed
outside must be smaller by that much.

Pads and ESD
~~~~~~~~~~~~

No bench holds a pad or an ESD device at RFIN or RFOUT. Their capacitance is
therefore not part of the input or output match, and S11, S22, S21 and the
noise figure above assume that RFIN and RFOUT meet the coils directly. The
kit's bondpad model is an empty placeholder, so the pad capacitance must come
from the chip's own extraction. The chip must add the pad and ESD capacitance
to its simulation and retune L1, L2, L6 or L7 where it moves S11 or S22.

Reference current
~~~~~~~~~~~~~~~~~

IREF takes 200 uA from the chip's bias generator into a diode-connected mirror
behind the switch Sref. The benches feed it from an ideal 200 uA source
mirrored 1:1 by kit PMOS from the bench's own supply, so the current holds at
every corner and falls to leakage when Sref opens. The pin sits one Vgs of M0
plus the drop across Sref above VSS, and the generator must keep its 200 uA
with the headroom of the last column. It may stay on while EN is low, since
Sref then opens.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - IREF pin (V)
     - Across Sref (mV)
     - Headroom to VDD (V)
   * - typ
     - 1.2
     - 0.707
     - 43.5
     - 0.493
   * - slow
     - 1.08
     - 0.788
     - 36.7
     - 0.292
   * - slow_hot
     - 1.08
     - 0.746
     - 41.8
     - 0.334
   * - fast
     - 1.32
     - 0.613
     - 36.2
     - 0.707
   * - fast_cold
     - 1.32
     - 0.671
     - 38.3
     - 0.649

Supply bench, extracted core, runs 1 and 3 (see Runs).

Supply decoupling
~~~~~~~~~~~~~~~~~

Every bench feeds VDD through 0.5 nH and 0.5 ohm from an ideal source, which
stands for the chip's supply route. The core holds its own decoupling: 2 MIM
capacitors of 60 by 60 um straight to VSS and 3 more returned through the
damping resistor Rd, about 5.4 pF each at typical. Rd keeps the decoupling
from resonating with the feed near 2 GHz, where it once made K negative. Both
load coils return to the same VDD pin, so a supply route with more inductance
than the benches assume couples the stages, and the chip's own simulation must
check K and B1 with it.

Using the model
~~~~~~~~~~~~~~~

The model is the subcircuit ``lica`` in model/lica_model.spice, with the
macro's six pins in the macro's order (rfin, rfout, en, iref, vdd, vss), so it
drops into the chip's netlist in place of the transistor-level macro. It needs
the compiled model build/model/lica.osdi, loaded with an ``osdi`` line in
.spiceinit, and one model card for each corner, which ``make model-cards``
writes under build/model/. IREF must be fed about 200 uA, as the macro needs,
and EN must swing to VDD. doc/model.rst describes the model and its limits.

Layout
------

.. figure:: lica_core_layout.png
   :width: 90%

   lica_core, 390.7 by 228.2 um, drawn by its Magic script (size of the GDS
   that run 2 of 2026-12-24 checked).

Signal flows left to right, with RFIN at the left edge and RFOUT at the right.
The coil ends t1, t2, s1, d1, d3 and mx are 10 um TopMetal2 pads along the
bottom edge, and VDD, VSS, EN and IREF are labelled on Metal3 at the right.
Nothing is drawn under the signal MIM capacitors.
