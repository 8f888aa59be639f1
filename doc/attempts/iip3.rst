Model IIP3 against the schematic
================================

The model's IIP3 must lie within 1.5 dB of the schematic's converged two-tone
IIP3 at 3.2, 4.0 and 4.8 GHz at typical and at slow (IIP3 records, schematic
checks). The schematic's figures below are those checks: two tones 20 MHz
apart at -36 and -30 dBm per tone at typical and at -42 and -36 dBm at slow,
on the schematic with its wire loads at reltol=1e-6, which moved by 0.15 dB or
less against runs at 1e-7. Every figure is the model's IIP3 minus the
schematic's, in dB.

Attempt 1: M3's cubic alone
---------------------------

The cubic moved from the d3 voltage to M3's current as a function of the g3
voltage, read from four stepped 4 GHz tones at reltol=1e-6 (the model bench's
form at that time). ``make iip3`` of 2026-12-24, first run:

======  =======  =======  =======
corner  3.2 GHz  4.0 GHz  4.8 GHz
======  =======  =======  =======
typ     -4.84    -0.03    +1.33
slow    -1.44    -0.63    +0.09
======  =======  =======  =======

Five checks met, and typ at 3.2 GHz missed: the model was pessimistic there by
4.8 dB. benches/iip3_forms.py (run by hand, 2026-12-24) saved the gate-source,
g3 and d3 voltages of the schematic's two-tone transients and read, at each
node, the lower product over the lower tone referred to the tones' phase. At
typical that ratio at d3 was about five times smaller at 3.2 GHz than at
4.0 GHz (0.12e-3 against 0.58e-3 in magnitude at -36 dBm per tone), while the tones at the
gate, at g3 and at d3 differ by less than 2 dB between the two centres. No
single cubic can do that: the products of two nonlinearities cancel there.

Attempt 2: a second cubic in stage 2
------------------------------------

The same run fitted forms to the schematic's own products at d3 at the three
check centres, which is the best that a form could do; its IIP3 minus the
schematic's at the check centres:

================================================  ======  =====  =====  =====
Form, fitted at the three check centres           corner  3.2    4.0    4.8
================================================  ======  =====  =====  =====
cubic on g3                                       typ     -4.6   +0.6   +1.3
cubic on g3                                       slow    -0.8   +0.2   +0.0
cubics on g3 and on the current out of d3         typ     -4.8   +0.6   +1.6
cubics on g3 and on the current out of d3         slow    -0.7   +0.2   -0.1
================================================  ======  =====  =====  =====

A cubic current at d3, for M3's drain headroom following the d3 swing, does
not help: no form of stage 2 alone follows the products at typical.

Attempt 3: a cubic on stage 1's drive as well
---------------------------------------------

With a cubic on the gate-source voltage beside the one on g3, fitted at the
three check centres, the form followed the products within 0.4 dB at both
corners (typ +0.1, -0.0, +0.4; slow +0.0, +0.0, -0.2). The cubic of the gate
came out negative at both corners: M1's drive expands while M3 compresses,
and stage 1's gain from the gate to g3, lower at 3.2 GHz than at 4.0 GHz,
sets where the two meet. To keep the checks a prediction, the two cubics must
be fitted elsewhere. Fitted at 3.4 and 4.4 GHz, the form read typ +1.2, -0.0,
+0.4 and slow +0.0, +0.0, -0.2 with the transistors' gate-source voltage, and
typ +1.3, -0.1, +0.4 and slow +0.0, +0.0, -0.2 with the model's own gate node
in its place. The figure at 3.2 GHz at typical is sensitive to the fitting
centres, as a near-cancellation is: fitted at 3.6 and 4.4 GHz it read +1.8,
and fitted at 3.4 and 4.0 GHz +1.3 (gate-source voltage).

The model then took this form for a run: a cubic c1 on its gate voltage in
stage 1's drive beside c3 on g3, both fitted at each corner from the products
at d3 of two tones on the schematic at 3.4 and 4.4 GHz, at two powers per
tone (-42 and -36 dBm at slow and slow_hot, -36 and -30 dBm elsewhere), at
reltol=1e-6. c1 came out between -24 and -13 per V^2 at the five corners and c3
between 0.69 and 3.15. The model's S21 was unchanged. ``make iip3`` of
2026-12-24, second run:

======  =======  =======  =======
corner  3.2 GHz  4.0 GHz  4.8 GHz
======  =======  =======  =======
typ     +1.62    -0.64    +1.09
slow    +0.29    -0.41    +0.47
======  =======  =======  =======

The check at 3.2 GHz at typical still missed, now with the model optimistic by
1.6 dB, and 11 of the 55 model records failed their slope check (typ at 3.1
and 3.2 GHz, fast at 3.2 to 3.6 GHz, fast_cold at 3.8 and 4.2 to 4.9 GHz):
where the two cubics cancel, the model's own fifth-order products, the cubic
of stage 1 passed through the cubic of M3, outgrow the third-order ones at the
powers of the records. The two-tone fit also made the model bench take 3.5
minutes for the five corners at once, against 2 with the stepped tones, and the form was first compiled wrongly (Design
failures, compiled model 8.8 dB off the fitted equations).

Outcome
-------

The model keeps attempt 1's form, M3's cubic alone. Attempt 3 came within
0.12 dB of the limit at the one centre that misses, but on the optimistic side
and with records that are not third-order, while attempt 1 misses on the
pessimistic side, so a system simulation with it overstates the
intermodulation there and never understates it. The cancellation that sets
the transistors' IIP3 at 3.2 GHz at typical is also one that slow does not
show (attempt 1 lies within 1.5 dB at all three centres at slow), so it moves
with process and temperature. The check at 3.2 GHz at typical stands in
signoff/pending as unmet with its best figure from the adopted form,
-4.84 dB, and the datasheet says that the model's IIP3 is a lower bound there.

After the coil re-tune for supply power over mismatch
----------------------------------------------------

The re-tune (power attempt record, attempt 3) changed L1, L3 and L6 most and
the reference to 365 uA. With the same form, ``make iip3`` of 2026-12-25 read
the model against the schematic at +0.55, +0.74 and +3.54 dB at 3.2, 4.0 and
4.8 GHz at typical, and -2.01, -0.51 and +0.37 dB at slow. The check at
3.2 GHz at typical is now met; the checks at 4.8 GHz at typical, optimistic,
and at 3.2 GHz at slow, pessimistic, miss and stand in signoff/pending. No
attempt on the model has yet been made for them.

