S21 and noise figure at slow_hot
================================

The rows s21_min and nf_max were missed at slow_hot by the first sizing and
met after one attempt. Both figures are on the schematic with estimated wire
loads.

Attempt 1
---------

Before
  M1 of 75 fingers, C2 of 9.8 pF, Cc of 2.3 pF, L4 of 4.1 nH, and the bench
  reference mirror at L = 1 um, which gave only 160 to 188 uA of IREF at the
  slow and typical corners. ``signoff run signoff/lica.toml`` gave S21 of
  14.15 dB and NF of 4.95 dB at slow_hot, 17.24 dB and 3.67 dB at typical.

Change
  The bench mirror went to 200 um by 2 um, which holds IREF at 190 to 201 uA.
  The passives and the M1 finger count were then sized by a Nelder-Mead search
  over .ac and .noise runs at typical, slow_hot and fast_cold together, which
  aimed at the worst corner of each row and held typical power under 15 mW.
  M1 went to 90 fingers, C2 to 10.6 pF, Cc to 4.9 pF, L4 to 3.3 nH, Rq to
  370 ohm and Rq2 to 142 ohm.

After
  ``signoff run signoff/lica.toml`` of 2026-12-23 gave S21 of 16.36 dB and NF
  of 4.26 dB at slow_hot, 18.33 dB and 3.32 dB at typical. Both rows are met
  at every corner.
