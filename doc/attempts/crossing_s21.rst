S21 at the crossing slow_bcs_hot
================================

make crossings with the gain-step bypass (2026-12-25, extracted core) read S21
of 14.45 dB at slow_bcs_hot (ss transistors, bcs passives, 1.08 V, 85 C), under
the 15 dB of the row s21_min; it was 15.07 dB before the bypass. The whole
response lay about 1 dB under slow_hot's, least at 3 GHz. The kit's bcs corner
takes the poly resistors 10% under typical (234 against 260 ohm a square) and
slow_hot's wcs 10% over, so the de-Q resistors Rq (across L4) and Rq2 (across
L5) load both stages about 20% harder at bcs than at the locked slow_hot. The
row met the crossing at the third attempt. Every figure here is from the
extracted core with its coils, through ``signoff sim`` of the bench named.

Attempt 1
---------

Before
  L1 0.831, L2 2.699, L3 0.514, L4 3.322, L5 3.221, L6 6.226, L7 0.347 nH,
  Rq 1.3 um long (200 ohm), Rq2 4.1 um (565 ohm). S21 14.45 dB at slow_bcs_hot,
  15.08 dB at fast_hot_low, 15.60 dB at slow_hot.

Change
  A Nelder-Mead search over L1 to L7, Rq and Rq2 on .ac and .noise runs from
  3 to 5 GHz at the five locked corners and at slow_bcs_hot and fast_hot_low,
  with bypass S11 and S22 at slow, slow_hot and fast_cold, aimed at the worst
  margin of S21, S11, NF and bypass match, and held the 4 GHz gain at slow
  under 21.95 dB, since the P1dB stretch row at slow falls as that gain rises
  (it stood at -19.74 dBm against -20). Raising Rq and Rq2 alone by 11% and 8%
  gave 14.82 dB at slow_bcs_hot for 0.7 dB more gain at slow, so the coils
  had to flatten the response as well.

After
  L1 0.818, L2 2.755, L3 0.489, L4 3.177, L5 3.596, L6 5.597, L7 0.354 nH, Rq
  1.44 um, Rq2 4.44 um, drawn: S21 15.23 dB at slow_bcs_hot and 15.50 dB at
  fast_hot_low (``signoff sim benches/crossings.toml sparam``, 2026-12-25), P1dB
  at slow -19.69 dBm, but K fell from 2.24 to 1.35 at slow and to 1.10 at
  slow_cold_high, with B1 0.08: the search read no K, and S22 rose to -0.4 dB
  at 4.5 GHz, where K was least. Not kept.

Attempt 2
---------

Change
  The same search from attempt 1's values, with K least from 3 to 5 GHz at
  all nine cases (the five locked corners and slow_bcs_hot, fast_hot_low,
  slow_cold_high and fast_wcs_cold, where K was least) among the margins,
  weighted so that 1.5 of K stood for 0.6 dB of S21.

After
  L1 0.858, L2 2.761, L3 0.498, L4 3.255, L5 3.581, L6 5.067, L7 0.394 nH, Rq
  1.52 um (229 ohm), Rq2 3.77 um (522 ohm), drawn, with DRC, LVS and the rules
  passing (``signoff run signoff/lica_core.toml``, make rules, make antenna).
  ``signoff sim`` of sparam, noise and bypass at the five corners and of
  benches/crossings.toml at the six crossings (2026-12-25): S21 15.22 dB at
  slow_bcs_hot, 15.46 dB at fast_hot_low and 15.91 dB at slow_hot; S11 -7.38
  dB at slow_hot (the least margin, 0.38 dB, against 0.46 dB at fast before);
  NF 4.26 dB at slow_hot; K least 1.95 at slow among the locked corners and
  1.57 at slow_cold_high; bypass S22 -10.37 dB at fast_cold. Every row that
  make crossings runs was met at every crossing. The whole run of these
  values (``make check``, 2026-12-25) met every row, but over 30 mismatch
  samples Magic's netlist, finger by finger, put supply power at typ at
  16.009 mW, over its 16 mW (power attempt record, attempt 4); the reference
  went from 365 to 355 uA for it, which took S21 at slow_bcs_hot to 15.00 dB
  and at slow_hot to 15.69 dB (``signoff sim``, 2026-12-25). Not kept.

Attempt 3
---------

Change
  The search of attempt 2 again, from its values, with the reference at
  355 uA and the decks taken again from run folders at that reference.

After
  L1 0.857, L2 2.751, L3 0.491, L4 3.253, L5 3.614, L6 5.105, L7 0.397 nH, Rq
  1.58 um (236 ohm), Rq2 3.84 um (531 ohm), drawn, with DRC, LVS and the rules
  passing. The whole run (``make signoff``, 2026-12-25) meets every row at
  the five corners: S21 15.89 dB at slow_hot, S11 -7.31 dB at slow_hot (0.31
  dB, now the least margin of the locked rows), NF 4.25 dB at slow_hot, K
  least 1.87 at slow, B1 0.135, P1dB at slow -19.78 dBm (schematic), power at
  typ 14.61 mW. ``make crossings`` of 2026-12-25: S21 15.20 dB at
  slow_bcs_hot and 15.43 dB at fast_hot_low, K least 1.51 at slow_cold_high,
  and no row misses at any crossing. Kept.
