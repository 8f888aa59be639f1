Behavioural model
=================

model/lica.va is a Verilog-A model of LICA for system simulation, compiled by
OpenVAF for ngspice. It has the macro's seven pins, a unilateral amplifier for
high gain, a passive T for bypass, a bias network that follows IREF and EN, the
mode states, and a supply current. One card for each corner carries its
parameters. The model bench (benches/model.py, bench ``model`` of
signoff/lica.toml) fits the card at each corner to the extracted core with its
coils, runs the compiled model in the same fixture as the transistors, and
prints the model's S21 error at 4 GHz in high gain, which the row model_s21
holds to 1 dB, and in bypass, which the row model_byp_s21 holds to 1 dB.

Using it
--------

The subcircuit ``lica`` in model/lica_model.spice has the macro's pins in the
macro's order, so it takes the place of spice/lica.spice in a netlist::

    .include model/lica_model.spice
    .include build/model/lica_typ.mod
    xlna rfin rfout en byp iref vdd vss lica

ngspice loads the compiled model with ``osdi build/model/lica.osdi`` in
.spiceinit, or ``pre_osdi build/model/lica.osdi`` in a control block ahead of
the circuit. ``make model`` compiles it, and ``make model-cards`` copies the
five cards of the last whole run into build/model/. IREF must be fed a current
of about 355 uA, as the transistors need, and EN and BYP must swing to VDD.

The model follows the macro's three modes:

====  ===  ==========  ==========================================  ==============
EN    BYP  Mode        Model                                       Supply
====  ===  ==========  ==========================================  ==============
0     x    power-down  both paths open                             i_off
1     0    high gain   amplifier connected to both pins, T open    stage currents
1     1    bypass      amplifier open and unbiased, T closed       i_off
====  ===  ==========  ==========================================  ==============

The form
--------

The form is fixed, a cascade of voltage transfers, each of which matches a node
of the transistors and is fitted from the transfer across it. Only the element
values are fitted, and each part's order was chosen once, from the circuit:

========================  ==========================================================  ======
Part                      Elements                                                    Order
========================  ==========================================================  ======
input match               pad capacitance c_pad at RFIN, series r_in and l_in into    3
                          the gate node, gate capacitance c_in
stage 1                   a band-pass resonator (k1, f1, q1) from the gate voltage    2
                          to d1, with a zero fz1 in the right half-plane
coupling                  a2 of d1 reaches g3, M3's gate, through Cc                  0
stage 2                   M3's current, gain3 (v - c3 v^3) of the g3 voltage v,       2
                          into the d3 load: a resonance at f3 of quality q3 whose
                          coil loses its Q below f5, with gain k2 from g3 to d3
output match, forward     a second-order high-pass from d3 to the voltage into        2
                          50 ohm: corner fo, quality qo, pass-band gain ao
output match, at RFOUT    series ro_s, lo_s, co_s and a parallel ro_p, lo_p, co_p     4
bypass T                  series rb_in, then at the middle node cb_mid beside         2
                          lb_mid with its loss rb_mid, then series rb_out
========================  ==========================================================  ======

The zero of stage 1 is the gate-drain capacitance of M1 feeding the gate's
swing forward to d1; without it the band-pass misses the transistors' d1 by
2.4 dB at 2 GHz and 1.8 dB at 9 GHz, because d1 over the gate-source voltage
falls more slowly above its peak than a resonator does (a rational fit of that
transfer put the zero at 7.0 GHz, typical corner, 2026-12-24). The output match
is not named element by element: a fit with series C5, shunt L6 and shunt C6
into 50 ohm took L6 at 33 nH and C6 at 58 fF against the 7.27 nH and 0.23 pF
drawn then, since L7, the pad and the coil's loss fold into the same high-pass,
and the voltage into 50 ohm fixes only that.

The bypass is the T that carries it, so it is reciprocal and its matches and
through path come from the same five elements: the two series switches, and
at their middle node L8 with its loss beside the switches' capacitance. A
first fit with a shunt capacitance at each pin as well put both near zero at
the typical corner on the schematic, because the input and output disconnects
leave little at RFIN and RFOUT in bypass, so the form has none. S12 in bypass
equals S21, and no element of the amplifier loads the pins in bypass.

The forward voltage is what RFOUT shows into 50 ohm. A copy of the output
one-port, driven by that voltage, sets a Norton current at RFOUT, so a 50 ohm
load sees exactly the forward voltage while any load sees the fitted output
match. The input match has no tank: L1 and C1 resonate near 1.3 GHz, below the
band, and in the band their reactance is folded into l_in and c_in.

The cubic is on M3's current as a function of its gate voltage, because the
transistors compress where M3's drain x3 runs out of headroom as M3's current
swings (Input P1dB at slow, the attempt record), and that current follows g3.
c3 is positive where the circuit compresses and negative where it expands, as
it did slightly at fast_cold before the present form. Stage 1's own
third-order term is carried in c3, which is read from the gain to d3, not from
d3 over g3; at typical near 3.2 GHz it expands while M3 compresses and the two
nearly cancel, which the model does not follow (Limits of the model).

Noise is white: a current si_g at the gate, input noise, and a voltage sv_d1 at
d1 that shapes the noise figure where stage 1's gain falls. A voltage in series
with RFIN was fitted at zero at every corner (model bench of 2026-12-24 before
the present form), so the form has none.

Mode changes are continuous, as in the transistors' decode. BYP is read as a
level like EN, and a lag tau_bd stands for the RC that delays BYP and its
complement in the decode. The amplifier is on with EN high, BYP low and the
delayed complement above the decode's threshold th_dec; the T closes with EN
high, BYP high and the delayed BYP above th_dec. Each decision drives a lag of
its own, tau_dis for the disconnects' gates and tau_t for the T's series
gates, and each switch conducts as the same smooth level of its gate state.
The amplifier's bias and reference follow the amplifier's decision, so it
wakes from bypass as it does from EN. The supply current follows the
disconnects' gates instead, so that it moves over tau_dis rather than on BYP's
edge, because a step of the whole current into the fixture's 0.5 nH supply
stopped the model's mode change at fast with a timestep too small. When BYP rises, the
amplifier is cut off at once and the T closes about tau_bd ln 2 later; when
BYP falls the T opens at once and the amplifier returns after the same delay.
At typical on the schematic the model's 4 GHz output goes from 20.2 dB to
-1.1 dB with about 17 ns of silence between, and back over the wake-up
envelope.

The bias network follows the transistors' start-up. IREF charges vb through the
reference switch (conductance g_sref) and the mirror diode, whose current law
``iref0 (softplus((v - vt1) / vs1) / softplus((vb0 - vt1) / vs1))^2`` is that of
M1 scaled down. g1 and g3 follow vb through rg1 and rg2 onto c_g1 and c_g3; the
resistors are the drawn 2.8 and 4.3 kohm, since the trace fixes each gate's time
constant and the charge drawn from vb, not a resistor and a capacitance apart.
The gain of each stage goes as the square root of its current, which follows
the same law at g1 or g3. EN is read as a level that is 0 below a quarter of VDD
and 1 above three quarters, smooth between, and the model holds no event
(no cross, timer, transition, idtmod or absdelay). In power-down every state is
pulled to VSS and the supply draws i_off.

The fit
-------

The fit is lica/model.py. It reads, at the bench's corner:

- S11, S21, S22 and the d1, g3 and d3 voltages per source EMF, from an .ac run
  of the extracted core with its coils, 2 to 9 GHz in 25 MHz steps;
- the noise figure from a .noise run of the extracted core;
- vb, g1, g3, the stage currents, the supply current and the IREF pin from a
  transient without a tone, enable rising at 20 ns and falling at 700 ns, at
  steps of 1 ns;
- S11, S21 and S22 in bypass (EN and BYP high), from an .ac run of the
  extracted core on the same grid;
- BYP, its complement, their delayed copies, the decode's outputs eni and ton,
  and the gates of the disconnects and of the T's series switches, from a
  transient without a tone at steps of 1 ns or less, with EN high and BYP
  rising at 20 ns and falling 300 ns later;
- the amplitudes at g3 and d3 of a 4 GHz tone at -40, -36, -32 and -28 dBm,
  20 ns each, on the schematic with its wire loads, at reltol=1e-6. The top
  step lies 8 dB under P1dB at slow, the corner where P1dB is lowest.

The forward path is fitted stage by stage, each from the transfer across it:
the input match and stage 1 from S11 and d1, the coupling from g3 over d1,
stage 2 from d3 over g3, and the output high-pass from the voltage into 50 ohm
over d3. Each takes the points from 2 to 3.7 GHz and from 4.3 to 7 GHz, so that
the model holds out of band where a system simulation puts its blockers, and
nothing is read between 3.7 and 4.3 GHz, so S21 at 4 GHz is a prediction and
the row model_s21 tests it. The bypass T is fitted to its S21 as a log error
and to S11 and S22 as complex differences, since its matches lie near 50 ohm
where a log error of the reflection means little, from the same bands, so
bypass S21 at 4 GHz is a prediction that the row model_byp_s21 tests. L8 and
the switches are still being tuned, so the T's fit starts from three
resonators (1.5, 3 and 6 nH, each tuned to 4 GHz) and keeps the best. Each
lag of the mode states is fitted by integrating it against its drive as
traced (byp and bypn for the decode's delay, eni for the disconnects, ton for
the T's gates), and th_dec is the delayed copy's level where ton and eni
cross half of VDD. The output one-port takes S22 alone, from 2.8 to
3.7 GHz and from 4.3 to 5.5 GHz, where it holds the band better. The two noise
sources come from the noise figure by non-negative least squares. The bias
states are integrated against vb, g1 and g3 with the traced reference current,
and the current laws come from the stage currents against their gates.

c3 comes from the stepped tone: under the cubic a tone of amplitude A at g3
passes with gain G (1 - 0.75 c3 A^2), a straight line in A^2, so G and G c3
are read from a line through the four steps. At the corner headers' reltol of
1e-4 the top step's compression read 0.025 dB against 0.033 dB at 1e-6
(typical corner), a cubic a quarter too small, which put the model's IIP3 at
4 GHz 1.1 dB high; the steps therefore run at 1e-6. The model's two tones at
4 GHz sit 20 and 12 dB under the P1dB of a compressing cubic as large as the
fitted one, which is the model's own P1dB where it compresses and stays finite
where it expands.

Every fitted parameter must be fixed by the data. Each fit computes, from the
Jacobian of its residuals at the solution, how far the logarithm of each
parameter would move were every residual in error by 1 % (1 mV for the bias
states, a thousandth of VDD for the mode states), and fails where that spread exceeds 0.5, where the data do not see a
parameter at all, or where a parameter ends within 0.1 % of a bound of its
range (a factor of 1000 either side of its start); a noise source at zero is at
its bound. Such a failure is a failure of the fit, the bypass T's and the
mode lags' included. The model bench lists each one and counts them, with a two-tone of the model at 4 GHz that falls outside
the third-order region, and with a top step that loses more than 0.3 dB, which a cubic loses 5 dB
under its P1dB, in the figure fit_problems, which the project's row
model_fit holds to zero, so CI fails on it; the bench still fits and runs the
rest of the model, so that the rows model_s21 and model_byp_s21 are measured as well (under the
planted C1 fault the noise fit ends with sv_d1 at zero, and the S21 error is
what the fault must show). The bench refuses, as a numerical error, a
settling record that still moves, a mode record whose states have not
settled before each edge of BYP, a fit that does not converge to finite
values, and a compiled model whose S21, in high gain or in bypass, departs from
the fitted equations by more than 0.05 dB.

A poor residual is printed, never refused, because the row must be able to
catch a circuit that the model cannot follow. tests/test_model_fit.py recovers
a synthetic circuit, reads a 4 GHz notch as more than 1 dB of error, checks
that the fit never reads the excluded band, refuses garbled input, and reports
a stage with an extra zero and pole that the data cannot fix, a corner that
runs to a bound of its range, and a noise source at zero, and that a bench may
list such a failure and keep the fitted values. For the bypass it recovers
three synthetic T's far apart, reads an 80 ohm notch at 4 GHz as more than
1 dB of error, checks that the excluded band is never read, and refuses a
table with a missing column; for the mode states it recovers known lags and a
threshold, tells two unequal lags apart in both orders, and refuses a record
that has not settled, a missing node and a second BYP edge. For the transistors'
benches that the model reruns, it checks that a deck loses its title and its
includes and keeps its stimulus and times, that only its own records are
renamed, and that a deck without a title, an .end or either record is refused.

Agreement
---------

.. model table begin

Generated by benches/envelope.py (`make envelope`) from the model bench of `signoff run signoff/lica.toml` of 2026-12-25: the model against the extracted core with its coils at each corner. Errors are absolute differences in dB; NF gives the model, then the transistors. IIP3 is the model's own, from its two-tone run at 4 GHz.

=========  =======================  ==========================  ==========================  ==========================  ================  ===================
corner     S21 error at 4 GHz (dB)  S21 error, 3 to 5 GHz (dB)  S11 error, 3 to 5 GHz (dB)  S22 error, 3 to 5 GHz (dB)  NF at 4 GHz (dB)  IIP3 at 4 GHz (dBm)
=========  =======================  ==========================  ==========================  ==========================  ================  ===================
typ        0.05                     0.08                        1.24                        0.86                        2.63 / 2.52       2.23
slow       0.01                     0.18                        1.19                        1.04                        2.20 / 2.07       -9.96
slow_hot   0.10                     0.13                        0.69                        0.94                        3.32 / 3.17       -8.89
fast       0.11                     0.16                        1.38                        1.13                        3.01 / 2.93       0.60
fast_cold  0.03                     0.13                        2.30                        1.20                        2.00 / 1.93       -4.98
=========  =======================  ==========================  ==========================  ==========================  ================  ===================

.. model table end

Out of band
-----------

A system simulation puts its blockers outside 3 to 5 GHz, so the model's S21 is
also judged there against the extracted core:

.. out of band table begin

Generated by benches/envelope.py (`make envelope`) from the model bench of `signoff run signoff/lica.toml` of 2026-12-25: the absolute difference of the model's S21 from the extracted core's, at 2.4 GHz and at its greatest from 6 to 9 GHz and from 2 to 8 GHz, on the bench's 25 MHz grid.

=========  =========================  ==========================  ==========================
corner     S21 error at 2.4 GHz (dB)  S21 error, 6 to 9 GHz (dB)  S21 error, 2 to 8 GHz (dB)
=========  =========================  ==========================  ==========================
typ        0.40                       0.92                        1.47
slow       0.17                       0.74                        1.08
slow_hot   0.33                       0.88                        1.02
fast       0.64                       1.13                        1.74
fast_cold  0.47                       0.94                        1.83
=========  =========================  ==========================  ==========================

.. out of band table end

The model may be used for blockers from 2 to 8 GHz, where its S21 lies within
2 dB of the transistors at every corner; above 8 GHz and below 2 GHz it was not
fitted and the table gives what it does up to 9 GHz.

Circuit fault
-------------

The fault c1_tuned_in_band (tests/faults/c1_tuned_in_band.patch) draws C1 with
a side of 36.7 um instead of 113.5 um in the schematic and the layout, which
tunes the tank to L1 (0.805 nH) at 4 GHz. Its parallel resistance then stands
in series with RFIN at the frequency that the row judges and that the fit never
reads. In the whole run of 2026-12-24 (``signoff run signoff/lica.toml``,
extracted core, on the core with M0 of four fingers) the model bench on the
patched tree read s21_error_db of 7.52, 3.85, 3.79, 6.43 and 6.22 dB at typ,
slow, slow_hot, fast and fast_cold, so the row model_s21 fails at every corner;
at typ, fast and fast_cold the noise fit also ended with sv_d1 at the bound of
its range, which fails the row model_fit as well.

With the earlier form of the model and L1 at 0.526 nH, two slips were tried
with the model bench (``signoff
sim signoff/lica.toml model`` on the patched tree, extracted core,
2026-12-24):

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

Generated by benches/envelope.py (`make envelope`) from the wakeup and model benches of `signoff run signoff/lica.toml` of 2026-12-25: the extracted core and the model, each in the wakeup bench's fixture. Each cell gives the transistors, then the model. Envelope times run from enable's 50% crossing, and each envelope is given in dB under its own settled amplitude.

=========  =============  =============  ============  ===========  ===========  ===========
corner     wake-up (ns)   60 ns (dB)     80 ns (dB)    100 ns (dB)  150 ns (dB)  200 ns (dB)
=========  =============  =============  ============  ===========  ===========  ===========
typ        127.0 / 134.8  -7.6 / -7.7    -3.9 / -4.3   -2.1 / -2.5  -0.5 / -0.7  -0.1 / -0.2
slow       153.8 / 200.0  -17.2 / -26.6  -7.6 / -14.9  -4.0 / -8.7  -1.1 / -2.8  -0.3 / -1.0
slow_hot   147.2 / 176.0  -11.3 / -14.6  -5.8 / -8.6   -3.3 / -5.3  -0.9 / -1.7  -0.3 / -0.6
fast       98.0 / 102.8   -3.6 / -3.9    -1.8 / -2.0   -0.9 / -1.1  -0.2 / -0.2  -0.0 / -0.1
fast_cold  104.0 / 121.8  -4.8 / -7.7    -2.2 / -3.9   -1.1 / -2.0  -0.2 / -0.4  -0.1 / -0.1
=========  =============  =============  ============  ===========  ===========  ===========

.. envelope table end

Mode changes
------------

The model bench also runs the fitted model through the transistors' two
mode-change benches, benches/mode_bypass.sp (BYP rising at 10 ns) and
benches/mode_gain.sp (BYP falling at 10 ns), with their fixture, tone and
times. It writes model_mode_bypass.txt and model_mode_gain.txt into its run
folder, measures them as ``python -m lica.modepost`` measures the transistors'
records, and prints the change times as mode_bypass_ns and mode_gain_ns and
the settled gains as mode_bypass_gain_db and mode_gain_gain_db. No row holds
these figures, because a command bench does not read another bench's folder,
so the comparison with the transistors is made here and in the datasheet.

.. mode change table begin

Generated by benches/envelope.py (`make envelope`) from the mode_bypass, mode_gain and model benches of `signoff run signoff/lica.toml` of 2026-12-25: the extracted core and the model, each in the mode benches' fixture with a -40 dBm tone at 4 GHz. Each cell gives the transistors, then the model. A change time runs from BYP's 50% crossing to the last cycle outside 1 dB of the settled amplitude, and each gain is the settled one after the change.

=========  ================  ===================  ================  ==============
corner     into bypass (ns)  into high gain (ns)  bypass gain (dB)  high gain (dB)
=========  ================  ===================  ================  ==============
typ        24.5 / 22.8       147.8 / 158.0        -1.28 / -1.36     20.81 / 20.76
slow       35.2 / 32.2       184.8 / 231.8        -1.39 / -1.44     21.86 / 21.90
slow_hot   33.0 / 29.8       175.0 / 205.5        -1.52 / -1.55     19.62 / 19.55
fast       18.5 / 17.8       113.5 / 120.8        -1.29 / -1.39     19.90 / 19.79
fast_cold  18.5 / 18.0       120.0 / 138.8        -1.16 / -1.28     21.72 / 21.76
=========  ================  ===================  ================  ==============

.. mode change table end

On the schematic at the five corners (2026-12-25, before the layout of SX1)
the model entered bypass 0.5 to 2.8 ns sooner than the transistors (19.8 ns
against 21.0 ns at typical) and came back to high gain 10 to 28 ns later
(155 ns against 139 ns at typical), the lag of its wake-up from EN in the
enable envelope table, since the model wakes from bypass as it does from EN.
Its settled gains after each change lay within 0.15 dB of the transistors'.

Limits of the model
-------------------

The model answers for small signals, for the start-up and for third-order
products in the band. Its compression is a pure cubic, fitted 8 dB and more
under P1dB, so it compresses later than the transistors, in which M3 runs out
of drain headroom under M4; its P1dB is not a figure of the macro. At fast and
fast_cold the cubic fitted at 4 GHz has the sign of an expansion (c3 of -0.09
and -0.61 in the whole run of 2026-12-24), so the model does not compress there
and its P1dB is infinite; its IIP3 there reads the size of that cubic.

Against the schematic's converged two-tone IIP3 (IIP3 records, schematic
checks, make iip3 of 2026-12-25, after the re-tune over the crossings) the
model lies within 1.5 dB at 4.0 and 4.8 GHz at slow only. At typical it lies
5.74, 2.95 and 6.76 dB over the schematic at 3.2, 4.0 and 4.8 GHz, where it
understates the intermodulation, and 2.34 dB under it at 3.2 GHz at slow. The
transistors' third-order terms partly cancel in the band: M1's drive expands
while M3 compresses, and the model has M3's cubic alone (a second cubic on
stage 1's drive was tried and not kept, the attempt record Model IIP3 against
the schematic). At typical and fast M3 sits near the point where its cubic
changes sign (the top step lost 0.008 dB at typical and gained 0.012 dB at
fast, model bench of that run), so the cubic that the model fits there is
small and moves with every re-tune: the re-tune over the crossings, with Rq
raised from 200 to 236 ohm, took the model's IIP3 at 4 GHz from -0.9 to +2.2
dBm at typical and from 7.0 to 0.6 dBm at fast, while the schematic's moved
from -2.13 to -0.69 dBm at typical. Before it, the checks missed at 4.8 GHz
at typical (3.42 dB over) and 3.2 GHz at slow (1.95 dB under). At typical,
allow 7 dB more intermodulation than the model gives.

The model's S22 agrees with the transistors within 1.2 dB in the band at every
corner, and its S11 within 0.7 to 2.3 dB (agreement table above): the input
one-port's fixed form does not follow the junctions that the off T and the
input disconnect add at RFIN, which lifted its error from under 0.9 dB before
the bypass. Its S21 out of band is in the table above.
