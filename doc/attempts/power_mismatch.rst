Supply power over mismatch
==========================

The specification holds supply power to 16 mW at typical, and every part
must meet it, so the project's row power_mismatch holds each of 30 mismatch
samples at typ to 16 mW. The rows s21_min_mismatch, nf_max_mismatch (both at
slow_hot) and s11_max_mismatch (fast_cold) hold the RF rows over 30 samples
at their worst corners. All figures below are from ``signoff sim
signoff/lica.toml BENCH --corner CORNER`` on the extracted core with its
coils, 2026-12-24, with the fixed seed of the configuration; supply with
``--samples 30`` at typ, and sparam and noise with the rows' own 30 samples.
The row was met at the third attempt.

Before
------

M0 was two fingers of 2.7 um at L = 0.13 um, 0.7 um2 of gate, fed 200 uA;
M1 was 49.5 times it in fingers and M3 20 times. Power at typ was 15.54 mW,
and over 30 samples 14.71 to 16.81 mW, sigma 0.557 mW, with 10 samples over
16 mW. The mirror ratios I(M1)/IREF and I(M3)/IREF spread by sigma 1.51 on
43.0 (3.5 %) and 0.83 on 20.7 (4.0 %). The IREF pin voltage, which reads
M0's threshold, spread by sigma 3.7 mV. Over 30 samples S21 at slow_hot was
15.72 to 16.63 dB, NF at slow_hot 3.99 dB at worst, and S11 at fast_cold
-8.31 dB at worst.

What sets the spread
--------------------

Both stage currents are copies of M0's, so M0's threshold mismatch moves
them together and the supply power follows; the mismatch of M1 and M3
themselves, with 40 to 99 fingers each, adds little. Pelgrom's law gives a
spread that falls as the square root of M0's gate area. The levers weighed:

- More M0 area at M1's current density. The ratio's sigma falls by the
  square root of the area, but the reference current grows with it, and
  IREF counts in the supply power: from 200 to 400 uA it adds 0.24 mW at
  1.2 V, about half of what a spread narrower by the square root of two
  gains at three sigmas (1.67 to 1.18 mW).
- A lower current density in M1 and M0 together (longer or wider fingers):
  more gate capacitance at the input, which the match and NF at 5 GHz pay for.
- Degeneration in the mirror: M1's source already sits on L3's series
  resistance (1.5 to 1.9 ohm at Q of 10), which is what lowers its ratio
  from 49.5 to 43; more would cost NF.
- The nominal stage currents: lower currents move the whole spread down,
  at the cost of S21 at slow_hot, the row with the least margin.

Attempt 1
---------

Change
  M0 and M0c to four fingers (1.4 um2), the reference to 400 uA, so that the
  stage currents stayed where they were with M1 at 24.75 times M0 and M3 at
  10 times. Sref's two halves doubled, so that the drop across it stayed
  near 40 mV.

After
  Power at typ 15.72 mW, over 30 samples 15.06 to 16.58 mW, sigma 0.355 mW:
  the row missed. The ratios spread by sigma 0.49 on 21.5 (2.3 %) and 0.27 on
  10.35 (2.6 %). S21 at slow_hot 15.92 dB (15.63 least over the samples), NF
  at slow_hot 3.95 dB, S11 at fast_cold -8.50 dB (-8.37 greatest).

Attempt 2
---------

Change
  The reference to 380 uA, which lowers both stage currents by 5 %.

After
  Power at typ 15.00 mW, over 30 samples 14.36 to 15.83 mW, sigma 0.347 mW:
  the row met, with 0.17 mW to spare. S21 at slow_hot fell to 15.57 dB (15.26
  least over the samples), NF at slow_hot rose to 4.01 dB, and S11 at
  fast_cold was -8.59 dB (-8.46 greatest). P1dB at slow (schematic) read
  -19.26 dBm. The supply bench at the five corners showed the bench's
  reference mirror out of saturation at slow (369 uA for 380 uA), which is a
  failure of the bench, not of the macro (doc/failures.rst); the mirror was
  widened. With it, ``make crossings`` gave S21 of 14.79 dB where ss
  transistors meet bcs passives at 85 C, under the 15 dB that the five
  corners hold.

Attempt 3
---------

Change
  The seven coils and the reference searched together (Nelder-Mead over .ac
  and .noise decks taken from run folders of the extracted core, at the five
  corners and the six crossings, with typical power held to 15 mW at the
  operating point). The reference went to 365 uA. L1 rose from 0.526 to
  0.805 nH, which moves the tank's resonance from 1.6 to 1.3 GHz, L3 fell
  from 0.765 to 0.607 nH and L6 from 7.27 to 6.36 nH; L2, L4, L5 and L7 moved
  by under 0.2 nH. A shorter L3 also has less series resistance, so M1 takes
  more of its share of the current for the same reference.

After
  Power at typ 14.78 mW, over 30 samples 14.13 to 15.63 mW, sigma 0.350 mW,
  none over 16 mW: the row is met with 0.37 mW to spare. The ratios spread by
  sigma 0.535 on 22.3 (2.4 %) and 0.278 on 10.37 (2.7 %). Over their 30
  samples S21 at slow_hot is 15.61 to 16.35 dB (nominal 15.94), NF at
  slow_hot 3.99 dB at worst (nominal 3.93), and S11 at fast_cold -8.83 dB at
  worst (nominal -8.87). P1dB at slow (schematic) reads -19.24 dBm. The
  whole run of 2026-12-24 (``make signoff``) gave the same figures and
  SIGNOFF PASS on lica and lica_core, and ``make crossings`` of 2026-12-25
  read S21 of 15.07 dB at slow_bcs_hot, the least of the six crossings.

Attempt 4
---------

Before
  With the gain-step bypass the whole run of 2026-12-25 read power at typ
  14.95 mW and 15.98 mW at worst over 30 samples (sigma 0.43 mW), 0.02 mW
  under the limit, on Magic's netlist with every finger an instance of its
  own. After the re-tune over the crossings (crossing record, attempt 2) the
  same netlist read 16.009 mW at worst, a miss, and the folded netlist that
  the whole run now simulates read 15.67 mW: the w and l offsets that its
  instances share draw other samples, and with sigma near 0.43 mW on either
  netlist the worst of 30 moves by a few tenths of a milliwatt
  (``signoff sim signoff/lica.toml power --corner typ`` on each netlist,
  2026-12-25).

Change
  The reference from 365 to 355 uA, which lowers both stage currents by
  2.7 %, and the coils, Rq and Rq2 searched again at that reference (crossing
  record, attempt 3). The model's default iref0 follows; its card reads the
  reference from the run.

After
  Power at typ 14.61 mW. Over 30 samples it reads 15.29 mW at worst on the
  folded netlist (whole run, ``make signoff``, 2026-12-25) and 15.63 mW on
  Magic's netlist finger by finger (sigma 0.424 mW, ``signoff sim`` of a
  copy of the configuration without the extracted key): the row is met with
  0.37 mW to spare on either. Over their samples S21 at slow_hot reads 15.25
  dB at least (nominal 15.89), NF at slow_hot 4.33 dB at worst (nominal 4.25),
  and S11 -7.18 dB at worst at slow_hot (nominal -7.31), where the row
  s11_max_mismatch now stands, since slow_hot holds the least S11 margin
  after the search. P1dB at slow (schematic) reads -19.78 dBm.
