Gain-step bypass and the high-gain margins
==========================================

The gain-step bypass adds a T of switches from RFIN to RFOUT and disconnects
at both ports of the amplifier. Its own rows (bypass S21, ripple, S11 and
S22, K and B1, P1dB, supply current, the mode changes and the isolation in
high gain) had to be met together with every locked row and the rows over
mismatch, on margins that the switches eat into. The figures below are from
``signoff sim signoff/lica.toml BENCH`` on the schematic or the extracted
core as stated, 2026-12-25, and from a private coil tuner that reran those
decks with other coil values (its figures agree with signoff's at the same
values).

First cut on the schematic
--------------------------

ST1 and ST2 of 200 um (2 Ron 8.6 ohm at slow_hot, 5.0 ohm at fast_cold), a
50 um shunt SH, the input disconnect SDI of 300 um and the output disconnect
SDO of 200 um, all with 10 kohm gate resistors, and the old coils. Bypass
S11 was -7.6 dB and S22 -7.4 dB at 5 GHz at typ, the switches' junctions at
0 V showing RFIN about 28 - j26 ohm. A narrower SDI (100 um) gained only
1.3 dB. In high gain S21 fell at 3 GHz to 14.47 dB at slow_hot and 14.38 dB
at fast, and S11 rose to -6.88 dB at fast.

Attempt 1: a coil at the T's middle
-----------------------------------

L8 from tm to VSS (2.9 nH) resonates the switches' capacitance near 4 GHz;
SH shorts it in high gain. Bypass S11 went to -13.3 dB and S22 to -12.5 dB
at typ (schematic). On the first drawn core the finger metal across each
switch (about 0.35 fF per um of width) and the tm line brought them back to
-8.62 and -9.00 dB at typ, and high-gain S11 to -6.82 dB.

Attempt 2: switches redrawn with their buses apart
--------------------------------------------------

Each switch got one bus under the device and the other above its gate bar,
which halved the coupling across it (rfin from 201 to 117 fF, mx from 80 to
46 fF, extracted), and the tm line narrowed to 2.5 um. Bypass S11 and S22
went to -10.24 and -10.36 dB at typ with L8 unchanged, and high-gain S11 to
-7.05 dB.

Attempt 3: coils re-tuned on the extraction
-------------------------------------------

L1 to L8, Rq2, C5 and C6 were tuned on the extracted core at the five
corners, for the least of the S21, S11, NF and bypass margins. The first
tune (L8 2.486 nH, Rq2 530 ohm, C5 22.15 um, C6 11.94 um) met every row at
the five corners but left S21 over 30 mismatch samples at slow_hot at
14.88 dB (two samples under 15 dB), against a nominal 15.38 dB. The second
tune weighted S21 more and let the gain at 4 GHz at slow rise from 21.7 to
21.9 dB: L1 0.831, L2 2.699, L3 0.514, L4 3.322, L5 3.221, L6 6.226, L7
0.347 and L8 2.547 nH, Rq2 565 ohm, C5 21.98 um. Over 30 samples S21 at
slow_hot is now 15.29 to 16.05 dB, NF at slow_hot 4.18 to 4.30 dB, S11 at
fast_cold -7.71 to -7.67 dB, and supply power at typ 14.14 to 15.98 mW. The
smaller L3 has less series resistance, which lifts M1's current, so the
power over mismatch keeps only 0.02 mW; a larger L3 (0.55 nH) would give
back about 0.07 mW for 0.14 dB of S21 at slow_hot, which the S21 row over
mismatch can't spare.

The switches cost the high-gain rows about 0.5 dB of S21 margin at slow_hot
(0.94 to about 0.4 dB) and 0.3 dB of NF margin (0.57 to about 0.25 dB): the
disconnect's 2.9 ohm at slow_hot adds about 0.25 dB of NF by itself, and the
re-tune that restores S11 and S21 with the switches' junctions at RFIN pays
in NF.
