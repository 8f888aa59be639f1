LICA datasheet
==============

.. Written by doc/datasheet.py from a whole sign-off run; edit the script, not this file.

LICA is a 3 to 5 GHz wideband low-noise amplifier on IHP SG13G2, a hard macro
for the receive path of a duty-cycled sub-6 GHz radio. It runs from one 1.2 V
supply, has a 50 ohm input match, drives a 50 ohm load with an output match
that trades S22 for input P1dB, and powers down when EN is low. Its wake-up is
specified in time, so the receiver can keep it off between bursts. For strong
signals BYP switches the amplifier off and passes RFIN to RFOUT through a
matched switch, with up to 2.1 dB of loss from 3 to 5 GHz over the five
corners (Bypass S21, least; extracted core, run 1). The eight coils of the
input network, the stage loads, the output match and the bypass are placed
outside the drawn core and belong to the chip.

Features
--------

- Two common-source cascode stages, the first inductively degenerated
- Series-parallel input network (a parallel L1-C1 tank in series with L2 and
  C2) and added gate-source capacitance, for a wideband 50 ohm input match
- Two-section LC output match into 50 ohm, with no output buffer, whose S22 is
  traded for input P1dB
- Bias from a 355 uA reference current through a mirror under a replica
  cascode
- Power-down by EN, which pulls the gates low and cuts the mirror and its
  reference
- Gain-step bypass by BYP: a matched T switch from RFIN to RFOUT, with the
  amplifier off and disconnected from both ports, and mode changes that break
  before they make when BYP has a fast edge
- One 1.2 V supply, with MIM decoupling inside the core
- Core of 450 by 265 um, with the coil ends on TopMetal2 pads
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
   * - BYP
     - in
     - 1.2 V CMOS, high selects the bypass while EN is high. Drive it from a logic gate with a fast edge, as the benches do (a kit buffer driven by a 0.1 ns ramp); a slow rising edge does not break before it makes (see Modes)
   * - IREF
     - in
     - 355 uA reference current, cut inside the macro when EN is low
   * - VDD
     - supply
     - 1.2 V nominal
   * - VSS
     - supply
     - ground

The drawn core, lica_core, has the same pins plus t0, t1, t2, s1, d1, d3, mx
and tm, the ends of the coils that do not return to VDD or VSS (see
Integration).

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 6 6 12 34 24 18

   * - EN
     - BYP
     - Mode
     - Amplifier
     - Bypass T
     - Supply current
   * - 0
     - x
     - power-down
     - off, reference cut
     - off
     - leakage
   * - 1
     - 0
     - high gain
     - on
     - off, its middle node shunted to VSS
     - as enabled
   * - 1
     - 1
     - bypass
     - off, reference cut, disconnected from both ports
     - on
     - leakage

A few transistor-level gates in the core decode the two pins, with RC delays
that make every mode change break before it makes when BYP comes from a logic
gate with a fast edge, as in every bench (a kit buffer driven by a 0.1 ns
ramp). On BYP rising the amplifier and its input and output disconnects are
switched off about 17 ns before the T closes, and on BYP falling the T opens
first and the amplifier then wakes as it does from EN. The decode holds no
state, so any sequence of EN and BYP, a short BYP pulse included, leaves the
macro in the mode that the pins hold.

A slow rising BYP ramp at the slow corner does not break before it makes. The
T's enable follows an RC copy of BYP, which a slow ramp leaves close behind
BYP, while the amplifier is cut by BYP's inverted copy, and at the slow corner
the T begins to close at a lower BYP than the one that cuts the amplifier. The
T then closes while the amplifier is still on, and the loop of RFIN, the
amplifier, RFOUT and the T oscillates, at both ports, until the amplifier is
cut. No bench drives BYP with a slow ramp, so the datasheet gives no slowest
edge that holds.

Absolute maximum ratings
------------------------

Every transistor in the core is a thin-oxide device, rated here at 1.32 V
across any two of its terminals, the top of the supply range. The hard limit
is the NMOS drain breakdown BVDSSN013, at least 2 V in the kit's SG13G2
Process Specification (Rev. 1.2, section 2.1, NMOS). Above 1.32 V a device
runs outside the supply range that its oxide is made for, and past 2 V it may
break down.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Parameter
     - Rating
     - Notes
   * - Supply VDD
     - 1.32 V
     - Operating range 1.08 to 1.32 V
   * - EN, BYP
     - VSS to VDD
     - Drive the gates of the mode decode directly
   * - IREF current
     - 355 uA
     - Sunk from the pin; no other current was simulated
   * - IREF pin voltage
     - 0.597 to 0.774 V
     - Set by the macro at 355 uA, over the five corners (supply bench, extracted core, runs 1 and 3)
   * - RF input, high gain
     - see below
     - The power at which a device passes 1.32 V and 2 V
   * - RF input, bypass
     - see below
     - The same, with EN and BYP high

A strong input in high gain swings the tuned drains d1 and d3 above VDD
through their coils and drives M3's gate well above its bias. The stress bench
steps a 4 GHz tone from the 50 ohm port and reads the largest |Vds|, |Vgs| and
|Vgd| of every transistor in the extracted core from a settled record. The
table gives the available input power at which the first device passes each
level, interpolated between 5 dB steps, and the device and terminals that pass
it.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 12 20 10 18

   * - Corner
     - 1.32 V (dBm)
     - First device
     - 1.32 V away from the supply (dBm)
     - First device
     - 2 V (dBm)
     - First device
   * - typ
     - -12.2
     - M2 drain-source
     - -12.2
     - M2 drain-source
     - 9.8
     - M1 gate-source
   * - slow
     - -13.6
     - M2 drain-source
     - -13.6
     - M2 drain-source
     - 9.1
     - M1 gate-source
   * - slow_hot
     - -11.4
     - M2 drain-source
     - -11.4
     - M2 drain-source
     - 10.1
     - M1 gate-source
   * - fast
     - -26.5
     - SDO gate-drain
     - -10.4
     - M2 drain-source
     - 10.3
     - M1 gate-source, SG1 drain-source
   * - fast_cold
     - -27.2
     - SDO gate-drain
     - -12.7
     - M2 drain-source
     - 9.2
     - SG1 drain-source

At fast and fast_cold VDD is 1.32 V, so the inverters, the enable switches and
Sc sit at the rating with no input at all. The bench therefore counts a device
as passing the rating only once the tone takes it 10 mV above the higher of
its level with no tone and 1.32 V. There the ripple that the tone puts on vc
and VDD takes such a device past the rating first, at -26.5 dBm at fast (SDO
gate-drain), -27.2 dBm at fast_cold (SDO gate-drain). The column away from the
supply leaves out the devices that sit within 10 mV of the rating with no
tone, and gives where the signal path itself passes it.

No device passes the 2 V hard limit at 0 dBm input at any corner. The largest
voltage at 0 dBm is 1.76 V, and the least input that passes 2 V is 9.1 dBm at
slow.

In high gain the input must therefore stay below -13.6 dBm to keep the signal
path within its rating at every corner. Stress bench of run 6 (2026-12-25),
extracted core.

In bypass the amplifier is off and the T passes the tone to the load, so the
open input disconnect, the T's gates and the decode that drives them see
nearly the whole swing at RFIN. The same bench steps the tone from 0 dBm with
EN and BYP high.

.. list-table::
   :header-rows: 1
   :widths: 9 9 18 11 18 9 16 10

   * - Corner
     - 1.32 V (dBm)
     - First device
     - 1.32 V away from the supply (dBm)
     - First device
     - 2 V (dBm)
     - First device
     - Largest at 0 dBm (V)
   * - typ
     - 1.8
     - M4 gate-drain
     - 1.8
     - M4 gate-drain
     - 19.9
     - SDI drain-source
     - 1.30
   * - slow
     - 7.9
     - M4 gate-drain
     - 7.9
     - M4 gate-drain
     - 17.4
     - SDI drain-source
     - 1.18
   * - slow_hot
     - 8.8
     - M4 gate-drain
     - 8.8
     - M4 gate-drain
     - 17.8
     - SDI drain-source
     - 1.18
   * - fast
     - -19.2
     - M4 gate-drain
     - 0.8
     - M4 drain-source
     - 20.9
     - SH drain-source
     - 1.41
   * - fast_cold
     - -19.4
     - M4 gate-drain
     - -2.0
     - M4 drain-source
     - 18.2
     - SG1 gate-drain
     - 1.41

In bypass the input must stay below -2.0 dBm to keep every device within its
rating at every corner (stress bench of run 6).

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
     - 15.89
     - 17.17
     - 18.24
     - at least 15
     - dB
     - extracted core, run 1
   * - S21
     - 4 GHz
     - 19.69
     - 20.84
     - 21.92
     -
     - dB
     - extracted core, run 1
   * - S21 over mismatch
     - 4 GHz, 16 samples at typ
     - 20.40
     -
     - 21.48
     - at least 15
     - dB
     - extracted core, run 1
   * - S11, greatest
     - 3 to 5 GHz
     - -7.93
     - -7.93
     - -7.31
     - at most -7
     - dB
     - extracted core, run 1
   * - S22, greatest
     - 3 to 5 GHz
     - -1.44
     - -1.09
     - -0.61
     -
     - dB
     - extracted core, run 1
   * - S12, greatest
     - 3 to 5 GHz
     - -45.6
     - -43.4
     - -41.4
     - at most -35
     - dB
     - extracted core, run 1
   * - Noise figure, greatest
     - 3 to 5 GHz, 290 K source, coil loss included
     - 2.57
     - 3.38
     - 4.25
     - at most 4.5
     - dB
     - extracted core, run 1
   * - Noise figure
     - 4 GHz, 290 K source, coil loss included
     - 1.93
     - 2.52
     - 3.17
     - at most 3 at typ (stretch)
     - dB
     - extracted core, run 1
   * - Stability factor K, least
     - 0.1 to 20 GHz
     - 1.87
     - 3.02
     - 5.07
     - at least 1
     -
     - extracted core, run 1
   * - Stability measure B1, least
     - 0.1 to 20 GHz
     - 0.135
     - 0.234
     - 0.308
     - at least 0
     -
     - extracted core, run 1
   * - Gain of a settled tone
     - -40 dBm at 4 GHz
     - 19.64
     - 20.81
     - 21.87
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
     - -15.4
     -
     - dBm
     - schematic, run 5
   * - IIP3
     - 4 GHz, two tones
     - -10.0
     - -0.7
     -
     -
     - dBm
     - model, run 1; at typ the schematic, run 4
   * - IIP3, least
     - 3 to 5 GHz, two tones
     - -10.1
     - -2.9
     -
     -
     - dBm
     - model, run 4; at typ the schematic, run 4
   * - Supply power, enabled
     - IREF excluded
     -
     - 14.61
     - 17.33
     - at most 16 at typ
     - mW
     - extracted core, runs 1 and 3
   * - Supply current, powered down
     - EN low, reference cut
     -
     - 0.012
     - 1.012
     - at most 2 at fast
     - uA
     - extracted core, runs 1 and 3
   * - Wake-up time
     - EN rising to a -40 dBm 4 GHz output within 1 dB of settled
     - 98
     - 127
     - 154
     - at most 300
     - ns
     - extracted core, run 1
   * - Reference current
     - delivered by the bench mirror
     - 347.0
     - 354.3
     - 358.6
     -
     - uA
     - extracted core, runs 1 and 3
   * - IREF pin voltage
     - EN high
     - 0.597
     - 0.691
     - 0.774
     -
     - V
     - extracted core, runs 1 and 3
   * - Model S21 error
     - 4 GHz, against the transistors
     -
     - 0.05
     - 0.11
     - at most 1
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 3 to 5 GHz
     -
     - 0.08
     - 0.18
     -
     - dB
     - model, run 1
   * - Model S11 error, greatest
     - 3 to 5 GHz
     -
     - 1.24
     - 2.30
     -
     - dB
     - model, run 1
   * - Model S21 error
     - 2.4 GHz
     -
     - 0.40
     - 0.64
     -
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 6 to 9 GHz
     -
     - 0.92
     - 1.13
     -
     - dB
     - model, run 1
   * - Model S21 error, greatest
     - 2 to 8 GHz
     -
     - 1.47
     - 1.83
     -
     - dB
     - model, run 1
   * - Model noise figure error
     - 4 GHz, against the transistors
     -
     - 0.11
     - 0.15
     -
     - dB
     - model, run 1
   * - Model wake-up time
     - same fixture as the transistors
     - 103
     - 135
     - 200
     -
     - ns
     - model, run 1
   * - Bypass S21, least
     - 3 to 5 GHz, EN and BYP high
     - -2.10
     - -1.92
     - -1.86
     - at least -5
     - dB
     - extracted core, run 1
   * - Bypass S21 ripple
     - greatest less least, 3 to 5 GHz
     - 0.62
     - 0.67
     - 0.72
     - at most 2
     - dB
     - extracted core, run 1
   * - Bypass S11, greatest
     - 3 to 5 GHz
     - -12.21
     - -12.21
     - -11.17
     - at most -10
     - dB
     - extracted core, run 1
   * - Bypass S22, greatest
     - 3 to 5 GHz
     - -11.86
     - -11.05
     - -10.42
     - at most -10
     - dB
     - extracted core, run 1
   * - Bypass K, least
     - 0.1 to 20 GHz
     - 1.011
     - 1.013
     - 1.018
     - at least 1
     -
     - extracted core, run 1
   * - Bypass B1, least
     - 0.1 to 20 GHz
     - 0.117
     - 0.124
     - 0.139
     - at least 0
     -
     - extracted core, run 1
   * - Bypass on-resistance
     - 2 Ron of the T, DC
     - 5.02
     - 6.23
     - 8.61
     -
     - ohm
     - extracted core, run 1
   * - Bypass input P1dB
     - 4 GHz, slow and fast only
     - 7.5
     -
     - 11.0
     - at least 0 at slow, fast
     - dBm
     - extracted core, run 1
   * - Supply current in bypass
     - EN and BYP high, reference cut
     -
     - 0.028
     - 1.177
     - at most 2 at fast
     - uA
     - extracted core, runs 1 and 3
   * - Mode change, high gain to bypass
     - BYP rising to a -40 dBm 4 GHz output within 1 dB
     - 18
     - 24
     - 35
     - at most 300
     - ns
     - extracted core, run 1
   * - Mode change, bypass to high gain
     - BYP falling to a -40 dBm 4 GHz output within 1 dB
     - 114
     - 148
     - 185
     - at most 300
     - ns
     - extracted core, run 1
   * - Decode sequences out of mode
     - BYP pulse, EN falling in bypass, EN rising with BYP high
     - 0
     - 0
     - 0
     - at most 0
     -
     - extracted core, run 1
   * - Model bypass S21 error
     - 4 GHz, against the transistors
     -
     - 0.11
     - 0.14
     - at most 1
     - dB
     - model, run 1
   * - Core area
     - 450.1 by 264.9 um
     -
     - 119223
     -
     -
     - um2
     - layout, run 2

Supply power does not count the reference current, and its limit holds at the
typical corner only. The P1dB row stays on the schematic, as the specification
sets it, and its stretch limit is met.

IIP3 comes from the model, except where the schematic's checks lie under it
(below). The model's cubic is on M3's current as a function of its gate
voltage g3, read from the gain to d3 that a 4 GHz tone 8 dB and more below
P1dB loses (at reltol=1e-6). The IIP3 records give the model across the band
at every corner and six checks of it against the schematic's own converged
two-tone IIP3 at typical and slow, and Behavioural model gives the model's
form and agreement. IIP3 was not simulated on the extracted core.

Where a corner's schematic checks lie under the model, the IIP3 rows give the
schematic's converged figure there and name it in their source: at 4 GHz the
check at 4.0 GHz, and for the least over the band the least of the corner's
checks, which the least over the band can only lie under. From the schematic
(run 4) they take the IIP3 at 4 GHz at typ, -0.7 dBm (the check at 4.0 GHz)
against 2.2 dBm (model, run 1); and least over the band at typ, -2.9 dBm (the
check at 4.8 GHz) against 2.1 dBm (model, run 4). Both rows give no Max, since
the greatest of each falls at fast, a corner that no check covers (the checks
cover typ and slow only).

The model's IIP3 is not to be trusted where its check misses the schematic by
more than 1.5 dB: typ at 3.2 GHz, where it lies 5.7 dB over the schematic's,
so it understates the intermodulation there; typ at 4.0 GHz, where it lies 3.0
dB over the schematic's, so it understates the intermodulation there; typ at
4.8 GHz, where it lies 6.8 dB over the schematic's, so it understates the
intermodulation there; slow at 3.2 GHz, where it lies 2.3 dB under the
schematic's, so it is a lower bound there (model against the schematic with
estimated wire loads, run 4).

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
     - 2026-12-25
     - every row, both modes, with lica_core as the extracted core and the p1db bench on the schematic
   * - 2
     - ``signoff run signoff/lica_core.toml`` (SIGNOFF PASS)
     - 2026-12-25
     - DRC, LVS and extraction of lica_core, and its area
   * - 3
     - ``signoff sim signoff/lica.toml supply --corner typ,slow,slow_hot,fast,fast_cold --samples 0``
     - 2026-12-25
     - the supply bench at the five corners, with lica_core as the extracted core
   * - 4
     - ``make iip3``
     - 2026-12-25
     - the model's two-tone IIP3 over frequency, and the schematic's at typical and slow
   * - 5
     - ``signoff sim signoff/lica.toml p1db --corner typ,slow,slow_hot,fast,fast_cold``
     - 2026-12-25
     - the p1db bench at the five corners, on the schematic
   * - 6
     - ``signoff sim signoff/lica.toml stress --corner typ,slow,slow_hot,fast,fast_cold``
     - 2026-12-25
     - the stress bench at the five corners in high gain and in bypass, with lica_core as the extracted core

Curves
------

.. figure:: datasheet_sparam.png
   :width: 90%

   S21, S11 and S22 at the five corners, with the model dashed in S21.
   Extracted core with its coils, sparam bench of run 1 (2026-12-25). The band
   is shaded.

.. figure:: datasheet_bypass.png
   :width: 90%

   Bypass S21, S11 and S22 (dotted) at the five corners. Extracted core with
   its coils, bypass bench of run 1 (2026-12-25). The band is shaded.

.. figure:: datasheet_mode_change.png
   :width: 90%

   Output power of a -40 dBm 4 GHz tone, cycle by cycle from the 50% crossing
   of BYP, into bypass and back, with the model dashed in the same fixture.
   Extracted core with its coils, mode_bypass and mode_gain benches of run 1
   (2026-12-25).

.. figure:: datasheet_nf.png
   :width: 90%

   Noise figure at the five corners, referred to a 290 K source. Extracted
   core with its coils, noise bench of run 1 (2026-12-25).

.. figure:: datasheet_wakeup.png
   :width: 90%

   Output amplitude of a -40 dBm 4 GHz tone, cycle by cycle from the 50%
   crossing of EN, with the model dashed in the same fixture. Extracted core
   with its coils, wakeup bench of run 1 (2026-12-25).

.. figure:: datasheet_compression.png
   :width: 90%

   Output power against available input power of a 4 GHz tone at the slow
   corner. Schematic with estimated wire loads, p1db bench of run 1
   (2026-12-25).

.. figure:: datasheet_iip3.png
   :width: 90%

   Two-tone IIP3 of the model against frequency at the five corners, run 4
   (2026-12-25). Where the schematic's checks lie under it, the table gives
   theirs.

Integration
-----------

The macro leaves the coils, the pads and their protection, the reference
current and the supply network to the chip. The benches model each of them as
described here, and a chip that differs must be simulated again.

Coils
~~~~~

The eight coils are lumped in the benches, each an inductance in series with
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
     - t0 and t1
     - 0.857
     - 2.154
     - input tank with C1, resonant below the band
   * - L2
     - t1 and t2
     - 2.751
     - 6.914
     - input series coil, tunes the gate with L3
   * - L3
     - s1 and vss
     - 0.491
     - 1.234
     - source degeneration of M1
   * - L4
     - d1 and vdd
     - 3.253
     - 8.176
     - stage-1 load
   * - L5
     - d3 and vdd
     - 3.614
     - 9.083
     - stage-2 load
   * - L6
     - mx and vss
     - 5.105
     - 12.830
     - output match, shunt
   * - L7
     - mx and rfout
     - 0.397
     - 0.998
     - output match, series
   * - L8
     - tm and vss
     - 2.547
     - 6.401
     - bypass, shunt at the T's middle node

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

IREF takes 355 uA from the chip's bias generator into a diode-connected mirror
behind the switch Sref. The benches feed it from an ideal 355 uA source
mirrored 1:1 by kit PMOS from the bench's own supply, so the current holds at
every corner and falls to leakage when Sref opens. The pin sits one Vgs of M0
plus the drop across Sref above VSS, and the generator must keep its 355 uA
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
     - 0.691
     - 42.6
     - 0.509
   * - slow
     - 1.08
     - 0.774
     - 36.1
     - 0.306
   * - slow_hot
     - 1.08
     - 0.730
     - 41.1
     - 0.350
   * - fast
     - 1.32
     - 0.597
     - 34.0
     - 0.723
   * - fast_cold
     - 1.32
     - 0.656
     - 36.6
     - 0.664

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
macro's seven pins in the macro's order (rfin, rfout, en, byp, iref, vdd,
vss), so it drops into the chip's netlist in place of the transistor-level
macro. It needs the compiled model build/model/lica.osdi, loaded with an
``osdi`` line in .spiceinit, and one model card for each corner, which ``make
model-cards`` writes under build/model/. IREF must be fed about 355 uA, as the
macro needs, and EN must swing to VDD. doc/model.rst describes the model and
its limits.

Layout
------

.. figure:: lica_core_layout.png
   :width: 90%

   lica_core, 450.1 by 264.9 um, drawn by its Magic script (size of the GDS
   that run 2 of 2026-12-25 checked).

Signal flows left to right, with RFIN at the top of the left edge and RFOUT at
the right. The coil ends are 10 um TopMetal2 pads at the core's edge, and VDD,
VSS, EN, BYP and IREF are labelled on Metal3 at the right. The bypass T runs
from the input switches at the top left along the top and right edges on
TopMetal2 to the output. Nothing is drawn under the signal MIM capacitors.
