Behavioural model
=================

model/lica.va is a Verilog-A model of LICA for system simulation, compiled by
OpenVAF for ngspice. It is a unilateral two-port with the macro's six pins, a
bias network that follows IREF and EN, and a supply current. One card for each
corner carries its parameters. The model bench (benches/model.py, bench
``model`` of signoff/lica.toml) fits the card at each corner to the extracted
core with its coils, runs the compiled model in the same fixture as the
transistors, and prints the model's S21 error at 4 GHz, which the row
model_s21 holds to 1 dB.

Using it
--------

The subcircuit ``lica`` in model/lica_model.spice has the macro's pins in the
macro's order, so it takes the place of spice/lica.spice in a netlist::

    .include model/lica_model.spice
    .include build/model/lica_typ.mod
    xlna rfin rfout en iref vdd vss lica

ngspice loads the compiled model with ``osdi build/model/lica.osdi`` in
.spiceinit, or ``pre_osdi build/model/lica.osdi`` in a control block ahead of
the circuit. ``make model`` compiles it, and ``make model-cards`` copies the
five cards of the last whole run into build/model/. IREF must be fed a current
of about 200 uA, as the transistors need, and EN must swing to VDD.

The form
--------

The form is fixed. Only the element values are fitted, and each resonator's
order was chosen once, from the circuit:

========================  ==========================================================  ======
Part                      Elements                                                    Order
========================  ==========================================================  ======
input match               pad capacitance c_pad at RFIN, series r_in and l_in into    3
                          the gate node, gate capacitance c_in, and c_miller from
                          the gate to d1
stage 1                   one band-pass resonator (k1, f1, q1) from the gate          2
                          voltage to d1
stage 2                   transconductance gm2 with one pole f2, into d3              1
d3 node and forward       g_d3, c_d3 and the lossy l5 at d3, then series c5, shunt     5
match                     l6, series l7 and shunt c6 into an internal 50 ohm
output match              series ro_s, lo_s, co_s and a parallel ro_p, lo_p, co_p,    4
                          as seen from RFOUT
========================  ==========================================================  ======

The voltage on the internal 50 ohm is what RFOUT shows into 50 ohm. A copy of
the output one-port, driven by that voltage, sets a Norton current at RFOUT, so
a 50 ohm load sees exactly the forward voltage while any load sees the fitted
output match. The input match has no tank: L1 and C1 resonate near 1.6 GHz,
below the band, and in the band their reactance is folded into l_in and c_in.

The cubic is a current k3 v(d3)^3 out of the d3 node, since d3 compresses first
in the stepped single tone (at slow, d3 loses 0.12 dB at -28 dBm and d1
0.03 dB; model bench, ``signoff sim signoff/lica.toml model``, 2026-12-24).
k3 is positive where the circuit compresses and negative where it expands, as
it does slightly at fast_cold.
Noise is white: a voltage sv_in in series with RFIN and a current si_g at the
gate, both input noise, and a voltage sv_d1 at d1 that shapes the noise figure
where stage 1's gain falls.

The bias network follows the transistors' start-up. IREF charges vb through the
reference switch (conductance g_sref) and the mirror diode, whose current law
``iref0 (softplus((v - vt1) / vs1) / softplus((vb0 - vt1) / vs1))^2`` is that of
M1 scaled down. g1 and g3 follow vb through rg1 and rg2 onto c_g1 and c_g3. The
gain of each stage goes as the square root of its current, which follows the
same law at g1 or g3. EN is read as a level that is 0 below a quarter of VDD
and 1 above three quarters, smooth between, and the model holds no event
(no cross, timer, transition, idtmod or absdelay). In power-down every state is
pulled to VSS and the supply draws i_off.

The fit
-------

The fit is lica/model.py. It reads, at the bench's corner:

- S11, S21, S22 and the d1 and d3 voltages per source EMF, from an .ac run of
  the extracted core with its coils, 2 to 9 GHz in 25 MHz steps;
- the noise figure from a .noise run of the extracted core;
- vb, g1, g3, the stage currents, the supply current and the IREF pin from a
  transient without a tone, enable rising at 20 ns and falling at 700 ns, at
  steps of 1 ns;
- the amplitudes at d1, d3 and RFOUT of a 4 GHz tone at -40, -36, -32 and
  -28 dBm, 20 ns each, on the schematic with its wire loads. The top step lies
  8 dB under P1dB at slow, the corner where P1dB is lowest.

Every linear parameter is fitted from 2.8 to 3.7 GHz and from 4.3 to 5.5 GHz,
and nothing is read between 3.7 and 4.3 GHz, so S21 at 4 GHz is a prediction
and the row model_s21 tests it. The forward parameters take S11, S21, d1, d3
and S22 together (S22 holds the forward match to the network that d3 really
drives), and the output one-port takes S22 alone. The three noise sources come
from the noise figure by non-negative least squares. The bias states are
integrated against vb, g1 and g3 with the traced reference current, and the
current laws come from the stage currents against their gates. k3 comes from the
gain that d3 loses at each step against the -40 dBm step, with the model's own
d3 impedance at 4 GHz, keeping its sign. The model's two tones at 4 GHz sit 20
and 12 dB under the P1dB of a compressing cubic as large as the fitted one,
which is the model's own P1dB where it compresses and stays finite where it
expands. The bench refuses a top step that loses more than
0.3 dB, which a cubic loses 5 dB under its P1dB. It also refuses a settling
record that still moves, a fit that does not converge to finite values, and a
compiled model whose S21 departs from the fitted equations by more than
0.05 dB.

The fit fails only on a simulation or numerical error. A poor residual is
printed, never refused, because the row must be able to catch a circuit that
the model cannot follow. tests/test_model_fit.py recovers a synthetic circuit,
reads a 4 GHz notch as more than 1 dB of error, checks that the fit never reads
the excluded band, and refuses garbled input.

Agreement
---------

.. model table begin

Generated by benches/envelope.py (`make envelope`) from the model bench of `signoff run signoff/lica.toml` of 2026-12-24: the model against the extracted core with its coils at each corner. Errors are absolute differences in dB; NF gives the model, then the transistors. IIP3 is the model's own, from its two-tone run at 4 GHz.

=========  =======================  ==========================  ==========================  ==========================  ================  ===================
corner     S21 error at 4 GHz (dB)  S21 error, 3 to 5 GHz (dB)  S11 error, 3 to 5 GHz (dB)  S22 error, 3 to 5 GHz (dB)  NF at 4 GHz (dB)  IIP3 at 4 GHz (dBm)
=========  =======================  ==========================  ==========================  ==========================  ================  ===================
typ        0.33                     0.35                        0.57                        0.49                        2.27 / 2.36       -2.30
slow       0.26                     0.36                        0.67                        0.47                        1.88 / 1.92       -9.35
slow_hot   0.28                     0.34                        0.41                        0.49                        2.84 / 2.94       -8.15
fast       0.40                     0.45                        0.58                        0.62                        2.69 / 2.75       2.04
fast_cold  0.45                     0.46                        0.97                        0.56                        1.78 / 1.82       -0.39
=========  =======================  ==========================  ==========================  ==========================  ================  ===================

.. model table end

Circuit fault
-------------

The fault c1_tuned_in_band (tests/faults/c1_tuned_in_band.patch) draws C1 with
a side of 45.4 um instead of 113.5 um in the schematic and the layout, which
tunes the tank to L1 at 4 GHz. Its parallel resistance then stands in series
with RFIN at the frequency that the row judges and that the fit never reads.
Two slips were tried with the model bench (``signoff sim signoff/lica.toml
model`` on the patched tree, extracted core, 2026-12-24):

================================  ============================================  =========
Slip                              s21_error_db, typ / slow / slow_hot /          Caught
                                  fast / fast_cold
================================  ============================================  =========
C1 at half its side (56.75 um),   0.85 / 0.14 / 0.12 / 1.20 / 0.91              fast only
  resonant near 3.1 GHz
C1 at 45.4 um, resonant near      4.97 / 1.81 / 1.78 / 2.87 / 4.12              all five
  4 GHz
================================  ============================================  =========

Half the side was the slip planted first, when L1 was 0.322 nH and the tank
resonated near 2 GHz; it then put the tank at 4 GHz and was caught at all five
corners (1.34 to 3.96 dB). With L1 at 0.526 nH it puts the tank near 3.1 GHz,
inside the band that the fit reads, where a series resonance absorbs most of
it, so the planted slip is the one that tunes the tank to 4 GHz.

Enable envelope
---------------

.. envelope table begin

Generated by benches/envelope.py (`make envelope`) from the wakeup and model benches of `signoff run signoff/lica.toml` of 2026-12-24: the extracted core and the model, each in the wakeup bench's fixture. Each cell gives the transistors, then the model. Envelope times run from enable's 50% crossing, and each envelope is given in dB under its own settled amplitude.

=========  =============  =============  ============  ===========  ===========  ===========
corner     wake-up (ns)   60 ns (dB)     80 ns (dB)    100 ns (dB)  150 ns (dB)  200 ns (dB)
=========  =============  =============  ============  ===========  ===========  ===========
typ        141.5 / 149.0  -10.0 / -9.6   -5.1 / -5.5   -2.9 / -3.3  -0.8 / -1.0  -0.3 / -0.3
slow       169.8 / 181.2  -26.5 / -18.2  -10.4 / -9.9  -5.4 / -5.9  -1.5 / -1.9  -0.5 / -0.7
slow_hot   164.8 / 178.5  -15.6 / -13.3  -7.8 / -8.0   -4.4 / -5.0  -1.4 / -1.8  -0.5 / -0.7
fast       110.5 / 117.5  -4.8 / -5.3    -2.5 / -2.9   -1.4 / -1.6  -0.3 / -0.4  -0.1 / -0.1
fast_cold  115.8 / 123.0  -6.3 / -6.6    -3.0 / -3.6   -1.6 / -2.0  -0.4 / -0.5  -0.1 / -0.1
=========  =============  =============  ============  ===========  ===========  ===========

.. envelope table end

Limits of the model
-------------------

The model answers for small signals and for the start-up. Its compression is a
pure cubic, fitted 8 dB and more under P1dB, so it compresses later than the
transistors, in which M3 runs out of drain headroom under M4. Its P1dB is not
a figure of the macro. At fast and fast_cold little net cubic is left at 4 GHz
in the stepped tone (fast_cold even expands slightly), so the model's IIP3
there is high and its P1dB at fast_cold is infinite. The model's S11 and S22
agree with the transistors within 0.9 dB in the band at every corner
(agreement table above), the error of a fixed, passive form. On the schematic
at typical, the third-order products at 3.2 GHz do not grow as the cube
anywhere from -42 to -30 dBm per tone, as a third-order term that nearly
cancels would do, so the model's pure cubic is checked there by nothing
(doc/iip3.rst, schematic check).
