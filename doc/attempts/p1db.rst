Input P1dB at slow
==================

The stretch row p1db asks for an input 1 dB compression point of -20 dBm or
better for a 4 GHz tone at the slow corner (ss, 1.08 V, -40 C), on the
schematic with its estimated wire loads. The first drawn core read
-30.69 dBm with 25.78 dB of small-signal gain. After three attempts, and a
re-tune of the output coils for a crossing of the corner ranges, it reads
-19.77 dBm with 21.55 dB, and every other row still holds on the extracted
core at all five corners. The cost is S22 (see the end of this record).

Every P1dB figure in the attempts below is from ``signoff sim
signoff/lica.toml p1db --corner slow`` on the schematic, 2026-12-24, with
the p1db bench that reads its small-signal gain at -56 to -50 dBm, at least
15 dB under P1dB. The attempts were first judged with the bench as it stood
before, whose small-signal gain came from steps that were themselves up to
0.4 dB compressed; those readings were 0.1 to 1.8 dB high (-28.86, -26.61,
-23.16 and -19.59 dBm). The first core and the first two attempts were
rebuilt from their sizes and measured again with the present bench.

What bounds P1dB
----------------

The figures in this section are from the first drawn core. Bias currents
come from the supply bench on the extracted core, small-signal gains from
.ac runs of the extracted core with its coils, and the large-signal figures
from the stepped 4 GHz tone of the p1db bench on the schematic, with
v(xdut.d1), v(xdut.d3), g3 and x3 saved as well. These were exploration
decks built from the header and cells of a ``signoff sim`` run folder, run
on 2026-12-24.

.. list-table:: Bias, extracted core
   :header-rows: 1

   * - Corner
     - I(M1) (mA)
     - I(M3) (mA)
     - Power (mW)
     - d1, d3 (V)
     - x3, M3's drain (V)
   * - typ
     - 8.61
     - 3.29
     - 14.72
     - 1.12, 1.17
     -
   * - slow
     - 8.32
     - 3.19
     - 12.80
     - 1.00, 1.05
     - 0.31

Stage 2 sits at 3.2 mA, a quarter of the supply current. Its cascode gate
vc is at VDD, so M3's drain x3 sits one Vgs of M4 below the supply. At slow
and -40 C that Vgs is about 0.77 V, which leaves M3 with only 0.31 V.

.. list-table:: Gain at slow, extracted core (dB; pa is the available input voltage)
   :header-rows: 1

   * - Frequency
     - g3 / pa
     - d3 / g3
     - p2 / d3
     - S21
   * - 3 GHz
     - 20.1
     - 4.8
     - -4.4
     - 20.4
   * - 4 GHz
     - 25.0
     - 4.5
     - -3.4
     - 26.1
   * - 5 GHz
     - 17.6
     - 3.9
     - -2.9
     - 18.6

Stage 2 and the match were nearly flat across the band (+0.4 to +1.1 dB),
so the whole 7.5 dB peak of S21 at 4 GHz came from the input network and
stage 1, ahead of M3's gate.

The stepped tone at slow shows where the circuit compresses. At -28 dBm,
near P1dB, the gain from d1 to d3 had fallen 1.1 dB while the gain from the
input to g1 had fallen 0.1 dB and that to d1 0.37 dB. Stage 2 compresses
first, and the small loss at d1 follows from stage 2's input loading as M3
leaves saturation.

.. list-table:: Stepped tone at slow, first drawn core on the schematic (amplitudes in mV, voltages in V)
   :header-rows: 1

   * - Input (dBm)
     - Gain (dB)
     - g3
     - d3
     - d3 range
     - x3 range
   * - -36
     - 25.78
     - 88
     - 148
     - 0.89 to 1.18
     - 0.24 to 0.39
   * - -30
     - 24.91
     - 171
     - 268
     - 0.75 to 1.28
     - 0.19 to 0.46
   * - -28
     - 24.31
     - 212
     - 314
     - 0.70 to 1.31
     - 0.16 to 0.49
   * - -24
     - 22.52
     - 321
     - 405
     - 0.59 to 1.38
     - 0.13 to 0.55

At P1dB the output delivered -4.1 dBm into 50 ohm. d3 swung 0.29 V and
stayed well above M4's knee, but x3 swung about 0.15 V around its 0.31 V
and took M3 into triode on each current peak. The average current in L5
rose from 3.4 to 3.9 mA, so stage 2 was already rectifying. Four
diagnostic runs on the schematic at slow (not designs) separated the
causes:

.. list-table:: Diagnostics at slow, schematic
   :header-rows: 1

   * - Change
     - Gain (dB)
     - P1dB (dBm)
   * - none
     - 25.78
     - -28.86
   * - M4's gate 0.2 V above vc (ideal source)
     - 25.87
     - -25.26
   * - Rq2 2.26 times longer
     - 27.49
     - -29.04
   * - M3 and M4 of 40 fingers
     - 27.45
     - -29.25
   * - Cc of 12 um instead of 50.2 um
     - 19.93
     - -23.33

The diagnostics were read with the bench as it then stood, so their P1dB
figures read about 2 dB high; they compare the changes with one another,
not with the row.

So P1dB is the g3 swing at which M3 compresses (near 0.19 V at slow),
divided by the gain from the input to g3 at 4 GHz. Load and current in
stage 2 raise the output compression point and the gain alike and leave
the input figure where it is. What moves it is less gain ahead of g3 at
4 GHz, or more headroom at x3. With the first core's stage 2, reaching
-20 dBm would have needed g3/pa near 16 dB at 4 GHz, 9 dB under the peak,
while the 5 GHz edge at slow_hot, 16.6 dB, gave only 1.6 dB of margin on
the 15 dB row. Gain must therefore move from stage 1 into stage 2, within
the power row. At 16 mW and 1.2 V the typical supply current can grow by
1.07 mA over the first core, which limits stage 2 to about 40 fingers.

Attempt 1: flatter response from the coils
------------------------------------------

Before
  The first drawn core: -30.69 dBm with 25.78 dB of gain.

Change
  Only the seven coils, which lie outside the core, so the layout stayed as
  it was. A Nelder-Mead search on .ac and .noise runs of the extracted core
  at the five corners minimised g3/pa at 4 GHz at slow, with S21 held at
  16 dB or more, S11 at -8.5 dB or less, NF at 4.0 dB or less, K at 1.5 or
  more and B1 at 0.15 or more at every corner. It gave L1 0.383, L2 2.695,
  L3 0.773, L4 3.034, L5 4.752, L6 5.542 and L7 0.0963 nH.

After
  -27.51 dBm with 23.05 dB of gain (schematic). On the extracted core
  (``signoff sim signoff/lica.toml sparam noise -j 3``, 2026-12-24) S21 was
  16.00 dB at least (slow_hot), S11 -8.52 dB at most (fast_cold), NF
  3.79 dB at most (slow_hot), K 8.06 and B1 0.33. Every row held, but the
  peak of stage 1 is set by the input network, which S11 and NF need, so
  the coils alone took only 2.2 dB off g3 at 4 GHz, and P1dB rose 3.2 dB.

Attempt 2: gain moved from stage 1 into stage 2
-----------------------------------------------

Before
  Attempt 1: -27.51 dBm.

Change
  M3 and M4 went from 34 to 40 fingers (3.8 mA at typical), Rq2 from
  1.06 to 1.42 um long (172 to about 220 ohm), Rq from 4 to 1.83 um (552 to
  about 270 ohm) and Cc from 50.2 to 25.24 um on a side, so that Cc and
  Cgs3 divide d1 before it reaches g3. The schematic's wire load on d1
  follows Cc's bottom plate. The same search, with these four sizes edited
  into the extracted netlist, then re-tuned the coils: L1 0.723, L2 2.687,
  L3 0.763, L4 3.008, L5 4.824, L6 3.976 and L7 0.1715 nH. The new sizes
  went into the schematic and the layout script, and the drawn core passed
  DRC and LVS.

After
  -23.49 dBm with 20.80 dB of gain (schematic). On the new extraction
  (``signoff sim signoff/lica.toml sparam noise supply -j 3``,
  2026-12-24) S21 was 15.78 dB at least (slow_hot), S11 -8.68 dB at most,
  NF 3.99 dB at most (slow_hot), K 7.42, B1 0.30 and typical power
  15.39 mW. At P1dB x3 again fell to about 0.2 V, so M3's drain headroom
  still set the limit.

Attempt 3: headroom at x3
-------------------------

Before
  Attempt 2: -23.49 dBm.

Change
  M4 went to 80 fingers, twice M3, which lowers its Vgs and lifts x3 by
  about 40 mV at slow and shrinks x3's swing. The layout script's cascode
  procedure now lets the upper device have more fingers than the lower one.
  With that headroom the search could trade more gain: Rq2 to 3.72 um
  (515 ohm), Rq to 1.3 um (203 ohm) and Cc to 16.1 um (0.39 pF, g3 3.5 dB
  below d1). The coils were then re-tuned on the real extraction of the
  drawn core, because the first set, tuned on an edited netlist, left K at
  1.14 at slow: L1 0.526, L2 2.497, L3 0.765, L4 3.551, L5 2.902, L6 6.676
  and L7 0.331 nH.

After
  -19.69 dBm with 21.42 dB of gain (schematic), so the row is met. S21 now
  ripples 3.6 dB across the band at slow instead of 7.5 dB. The whole run
  below holds every row.

Whole run
---------

A first whole run of attempt 3 (``signoff run signoff/lica.toml``,
2026-12-24, SIGNOFF PASS) held every row at the five corners, but ``make
crossings`` then read S21 of 14.87 dB at 3 GHz where ss transistors meet bcs
passives at 85 C. L5, L6 and L7, outside the core, were re-tuned with that
crossing beside the five corners, to 3.03, 7.27 and 0.28 nH (doc/failures.rst
gives the search). P1dB at slow then read -19.77 dBm with 21.55 dB of gain
(schematic), and the crossing 15.15 dB on the .ac runs of the search.

``signoff run signoff/lica.toml`` of 2026-12-24 on the kept core with those
coils (extracted core with its coils, p1db on the schematic; 13 min 24 s on
8 cores) ended in SIGNOFF PASS, with both planted faults caught. Its figures,
with the first drawn core's from the run before it:

.. list-table:: Worst figure over the five corners, first core and kept core
   :header-rows: 1

   * - Row
     - Limit
     - First core
     - Kept core
   * - S21, least from 3 to 5 GHz
     - at least 15 dB
     - 16.60 (slow_hot)
     - 16.00 (slow_hot)
   * - S11, greatest from 3 to 5 GHz
     - at most -7 dB
     - -8.81 (fast)
     - -8.49 (fast_cold)
   * - Noise figure, greatest from 3 to 5 GHz
     - at most 4.5 dB
     - 3.86 (slow_hot)
     - 3.94 (slow_hot)
   * - K, least from 0.1 to 20 GHz
     - at least 1
     - 9.49 (slow)
     - 1.42 (slow)
   * - B1, least from 0.1 to 20 GHz
     - at least 0
     - 0.35 (slow)
     - 0.13 (slow)
   * - Supply power, typ
     - at most 16 mW
     - 14.72
     - 15.54
   * - Power-down current, fast
     - at most 2 uA
     - 0.36
     - 0.33
   * - Wake-up
     - at most 300 ns
     - 202 (slow)
     - 169.75 (slow)
   * - Settled gain at 4 GHz
     - at least 15 dB
     - 23.52 (slow_hot)
     - 19.66 (slow_hot)
   * - Model S21 error at 4 GHz
     - at most 1 dB
     - 0.20 (fast_cold)
     - 0.45 (fast_cold)
   * - P1dB at slow, schematic (stretch)
     - at least -20 dBm
     - -30.69
     - -19.77
   * - S22, greatest from 3 to 5 GHz (no row)
     -
     - -6.83
     - -1.49 (slow)

What it cost: S22
-----------------

No row holds S22, and the kept core gives it up: -1.98, -1.49, -1.96, -2.38
and -2.00 dB at typ, slow, slow_hot, fast and fast_cold (sparam bench of the
whole run above), where the first core gave -6.83 dB at worst. Gain had to
move behind g3, and it came from Rq2 of 515 ohm and M4 of 80 fingers, so d3
is a high resistance with a large capacitance. By Bode and Fano, a lossless
match of such a load over 3 to 5 GHz cannot reach a small reflection, and the
two sections with coils of Q 10 reach less.

A search outside CI measured that trade. The impedance at d3 was taken from
an .ac run of each corner's extracted core with C5 removed and a current
driven into d3, and the output network (L5, C5, L6, L7, C6 and Rq2) was then
solved in Python with lumped coils of Q 10, MIMs of 1.51 fF/um2 and Rq2
scaled from its drawn value; that model gave S22 within 0.05 dB of the whole
run with the kept values. Differential evolution maximised the least S21
over the five corners with S22 held at each target. The search was made with
the output coils of the first whole run, before the crossing re-tune:

.. list-table:: Output network re-solved for S22 on the kept core (model of the d3 impedance, 2026-12-24)
   :header-rows: 1

   * - S22 target, worst corner
     - Least S21 over the corners
   * - -1.55 (first whole run)
     - 16.00
   * - -4
     - 15.57
   * - -6
     - 14.40
   * - -8
     - 13.45
   * - -10
     - 12.70

S22 of -6 dB or better would break the S21 row at the P1dB that the stretch
row asks for, and -4 dB would leave 0.57 dB of margin on it. The core is kept
with the S22 above, which the datasheet gives at every corner, and an
integrator who needs a matched output must add it outside the macro.
