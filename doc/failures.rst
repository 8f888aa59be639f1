Design failures
===============

Each failure met while building LICA, with its cause and the fix. Figures name
the run that showed them.

Supply resonance made K negative near 2 GHz
  The first schematic had 16 pF of bare MIM decoupling on VDD. With the
  bench's 0.5 nH feed it resonated near 2 GHz, and S22 rose to +3.9 dB there,
  so K fell to -23 (first-cut .ac run at typical, before the benches existed).
  Three of the five 5.4 pF decoupling MIMs now return to VSS through Rd
  (rsil, 3.7 ohm), which damps the feed. K went to 7 and above.

S22 near 0 dB left B1 at 0.08
  The cascode M4 has an output resistance of several kohm, which no two-section
  LC match can bring to 50 ohm over 3 to 5 GHz. S22 stayed near -0.6 dB and B1
  near 0.08 (same run). Rq2 (rppd, about 134 ohm) at d3 now sets the output
  resistance that the match transforms. S22 fell below -8 dB and B1 rose to
  0.77, at about 2 dB of gain.

Stage-1 current 10% under its mirror ratio
  I(M1)/IREF was 33.7 against 37.5 (supply bench, typical, first cut). The
  DC resistance of L3 (2 ohm for Q = 10) carries 6.3 mA, and the 13 mV across
  it comes off Vgs1. The coil model is fixed, so the ratio is set by the
  number of M1 fingers against M0's two.

Bench reference low at slow
  The bench mirror gave 188 uA instead of 200 uA at typical and 160 uA at
  slow (supply bench). Its output PMOS, 20 um by 1 um, sat at a Vsd well below
  that of the diode side. At typical channel-length modulation took the
  difference, and at slow, with vb near 0.8 V and a 1.08 V supply, the PMOS
  left saturation. The bench PMOS are now 200 um by 2 um, which gives 190 to
  201 uA at every corner.

Port nodes named differently in benches and measurement code
  The first benches named the port nodes in and out, while the S-parameter
  and wake-up code expected p1 and p2, so the post failed on the table header
  (sparam bench, typical). The fixture now names the ports p1 and p2, as the
  test decks do.

Noise bench read no spectrum
  ``setplot noise1`` failed because ngspice numbers plots across all the
  analyses of a run, so the spectrum was in noise2. The bench now selects the
  plot before the integrated-noise plot with ``setplot previous``, and the
  measurement code fails on a missing table.

p1db bench found no enable buffer
  The command bench listed only lica_core, so $SIGNOFF_NETLIST held no
  sg13g2_buf_1 and ngspice stopped on an unknown subcircuit. The row must stay
  on the schematic once the core is drawn, so the bench now builds its netlist
  itself from the leaf netlists, lica_core and the kit's cell netlist, and
  lists no cell.

Measurement tests missed a swap of S11 and S22
  A planted swap of S11 and S22 in B1, and a transposed S matrix, passed the
  divider test, because that network is symmetric in magnitude and reciprocal.
  The tests now add a non-reciprocal two-port with unequal S11 and S22.

Wake-up read against a level that was still moving
  The wakeup bench ran to 420 ns and took the amplitude over its last 50 ns as
  settled. Run to 1.5 us at slow, the amplitude over the last 100 ns was
  0.15 dB higher, so the wake-up time had been read 10 ns short (236 against
  246 ns). The tail was g1 charging through RG1 with C2 and Ct, a time
  constant near 69 ns at slow. The bench now runs to 600 ns, the measurement
  refuses a record whose last two 50 ns windows differ by more than 0.05 dB,
  and RG1 went from 8 to 5 um, which shortens the tail by a third.

IREF pin near the top of its range at slow
  At slow the IREF pin sat at 0.885 V on a 1.08 V supply, 137 mV above vb,
  because the NMOS half of Sref is nearly off with vb near 0.75 V and the
  8 um PMOS half carried the whole 200 uA (supply bench). The PMOS half is now
  40 um in 20 fingers, which cut the drop to 37 mV at slow and 44 mV at
  typical. Its off-state leakage adds about 0.12 uA to the power-down current
  at fast.

C1 and C2 above the largest MIM
  At 83 and 84 um on a side, C1 and C2 broke MIM.g, which allows at most
  5625 um2 in one MIM (first DRC of the drawn core). The script now splits any
  larger capacitor into equal parallel units: C1 is three of 65.5 um and C2
  two of 64.1 um. LVS merges them and matches the single device of the
  schematic.

rppd not extracted as a device
  Magic writes rppd without its EXTBlock layer (111/0), so the kit's
  extraction saw poly wires instead of RG1, RG2, Rq and Rq2 (LVS: 0 rppd in
  the layout, 4 in the schematic). The layout script adds EXTBlock around
  each rppd's poly in the GDS it writes, with KLayout's Python module.

Coil pads open at their own via stacks
  The Metal5 routes to s1, d1 and d3 began at the pad's top edge while the
  pad's via stack stopped 0.5 um short of it, so the pads were open (LVS:
  port s1 lacks a source/drain). The routes now start inside the pad.

Via cuts at the edge of their metal
  Magic places via cuts up to the edge of a contact area, which left 0.005 um
  of Metal1 around V1 (V1.c) and too little TopMetal1 around TopVia1 (TV1.d)
  in wide stacks. Stacks now draw their lower vias 0.1 um inside the metal
  and grow TopMetal1 by 0.5 um around TopVia1.

Layout script failed silently
  Magic exits 0 after a Tcl error in a batch script, so a broken script still
  left an old GDS for the checks. The drawing now runs inside a catch that
  exits 1, and `make layout` fails on it.

S11 lost 1.6 dB on the extracted core
  With the coils sized on the schematic, S11 at slow_hot went from -9.37 dB
  to -7.78 dB on the extracted core (signoff sim, sparam bench, all five
  corners). The extracted netlist holds 75 fF from x1 to s1 and another 75 fF
  from x1 to d1, where the M1 and M2 buses cross, against the 5 fF that the
  schematic estimated, and 32 fF on g1 against 20 fF. The seven coils, which
  lie outside the core, were re-tuned on the extracted netlist at the five
  locked corners and two crossings, and S11 came back to -8.81 dB.

Vias lost under a repainted stack
  Painting a via layer again over one of Magic's stacked contacts dropped the
  vias below it, which opened bus straps (LVS on the first drawn core). Bus
  straps now stop at each stack instead of crossing it.

Notches at the bus ends
  Source and drain bars ended at the centres of the outer fingers, leaving
  0.1 um Metal2 steps that broke M2.a (DRC). The bars now cover the outer
  strips.

Narrow rppd terminals
  The 0.5 um wide RG1 and RG2 have terminal Metal2 under the minimum area and
  0.16 um from the neighbouring stack (M2.d and M2.b in DRC). The terminal is
  now covered with Metal2 joined to the stack.

Odd via cuts on Rd
  Stacks painted over the rsil's own terminal vias merged with them into cuts
  of the wrong size (V1.a and V1.b in DRC). The stacks now sit beside the
  terminal.

Load resistors left open
  A stack 0.29 um tall on the Rq and Rq2 terminals got no via cuts, so d1 and
  d3 lost their load resistors (LVS). The stacks are now 0.89 um tall.

Supply figures at two corners only
  A whole run simulates a bench only at the corners of the rows that read it,
  so the supply bench ran at typ and fast alone (``signoff run
  signoff/lica.toml``, 2026-12-24). The datasheet then had no greatest supply
  power and no IREF pin voltage at slow. ``make supply-corners`` now runs the
  supply bench at all five corners with ``signoff sim`` into
  build/signoff/supply_corners, and the datasheet takes the missing corners
  from there. It refuses a run on another lica_core netlist and one that
  disagrees with the whole run at typ or fast.

Supply corners run exits 1
  With ``--corner``, ``signoff sim`` holds the power row to its limit at every
  corner, and 17.3 mW at fast is above the 16 mW that the specification sets
  at typical only, so the command exits 1 although every run finished
  (``make supply-corners``, 2026-12-24). The make target ignores that status,
  and the datasheet fails on any figure that a run did not print.

No core size in the sign-off report
  The report of ``signoff run signoff/lica_core.toml`` (2026-12-24) holds
  lica_core's area but not its width and height. The datasheet reads both from
  the GDS with the kit's Python, after checking the file's hash against the
  one that each run recorded, and holds their product to the reported area.

p1db on the bare netlists
  benches/p1db.py took lica_core's schematic files from signoff/lica.toml, which
  names the bare LVS netlists under build/xschem/lvs/, so the row that stays on
  the schematic ran without its wire loads and read -27.66 dBm at slow. The
  bench now builds its netlist from the loaded leaves (lica/schematic.py) and
  fails on a leaf with no cparasitic instance. With the wire loads it read
  -28.86 dBm (``signoff sim signoff/lica.toml p1db --corner slow``,
  2026-12-24).

Model stalled at the enable edge
  The first model read EN through a logistic 20 mV wide. At the kit buffer's
  edge every pull-down and the reference switch changed within a few
  picoseconds, and the wake-up run of the model stopped with "Timestep too
  small" at 20.1 ns (model bench, typ). EN is now read as a smoothstep from a
  quarter to three quarters of VDD.

Model gain 6.9 dB low
  A logistic enable 100 mV wide left 0.25% of each pull-down conducting when
  enabled. The 15 uA that it drew from g1, g3 and vb lowered vb by 60 mV, the
  stage currents to 6.9 mA in all, and S21 by 6.9 dB, which the bench's check
  of the compiled model against the fitted equations caught. The smoothstep
  reaches exactly 1 above three quarters of VDD, so the pull-downs are off.

Forward match left free
  Fitted to S21 and the d3 transfer alone, the forward match took a 150 MHz pole
  and a 1.2 S transconductance with a shorted L7 (model bench, typ): the same
  responses at the fitted points, but no physical network behind them. S22 now
  takes part in the forward fit, which holds the forward match to the network
  that d3 really drives, and the output one-port at RFOUT is fitted to S22
  alone.

Model woke 45 ns early
  With each stage's gain following gm of its current law and the bias time
  constants taken from a regression of (vb - g1) on dg1/dt, the model woke in
  128.5 ns against 173 ns for the transistors at typ. The regression was
  pulled by the first nanoseconds, where the IREF pin dumps its charge on vb,
  and gave 22 ns for g1 where the tail shows about 36 ns. The transistors'
  envelope follows the square root of the product of the stage currents within
  0.05 dB from 80 ns on, so the gain now follows that, and the bias states are
  fitted by integrating them against the traced vb, g1 and g3. The model now
  wakes in 160 ns at typ.

Model noise figure 0.27 dB low at 4 GHz
  A white input voltage and a white voltage at d1 read 1.87 dB at 4 GHz against
  2.14 dB for the transistors at typ, because the transistors' noise figure
  rises above 4.5 GHz while the gain at d1 is still high. A white current at
  the gate, as the drain noise of M1 appears there, now joins them, and the
  model reads 2.03 dB.

Fit overflow at fast_cold
  The forward fit at fast_cold stepped to a point where the response
  overflowed, and the bench failed with "response is zero or not finite". The
  search now keeps each parameter within a factor of 1000 of its start and
  steers away from a point that overflows; it still fails where the answer is
  not finite.

Bias fit stopped where it started
  With the bias states integrated by an adaptive solver, the states moved in
  small jumps as the parameters changed, the search stopped after about ten
  evaluations next to its starting point, and the model woke in 164 ns against
  196 ns at slow_hot (``make envelope`` after a whole run). The states are now
  integrated by backward Euler on the trace's own time points, which is smooth
  in the parameters, and the resistors are kept between 1 and 10 kohm, since
  the trace cannot tell g3's charge from vb's and the search otherwise drove
  c_g3 to zero and RG2 to gigaohms. The model now wakes within 9 ns of the
  transistors at every corner.

P1dB read against a compressed gain
  The p1db bench stepped from -36 dBm and took its small-signal gain from the
  first three steps, where the output already lost 0.35 to 0.7 dB at slow
  (20 ns steps of the model bench at -50 to -29 dBm, schematic, 2026-12-24).
  It read -28.86 dBm where the gain had fallen 1 dB under a level that was
  itself compressed. The bench now takes the small-signal gain from -56, -53
  and -50 dBm, refuses a P1dB that lies less than 15 dB above them, and
  refuses a step whose last two windows of 40 periods differ by more than
  0.02 dB. It reads -30.69 dBm at slow (``signoff sim signoff/lica.toml p1db
  --corner slow``, 2026-12-24).

Model bench without a cubic after the re-sized stage 2
  With gain moved from stage 1 into stage 2 for P1dB, the model bench's steps
  at -50 to -38 dBm lay 18 dB or more under P1dB: d3 lost 1e-5 dB at the top
  step at typical, the fit clipped an expanding step to k3 = 0, and the model's
  P1dB came out infinite, so the bench asked ngspice for two tones at +inf dBm
  and failed at fast (``signoff run signoff/lica.toml``, 2026-12-24). The
  steps are now -40 to -28 dBm, the fit keeps the sign of k3, the card allows a
  negative k3 (fast_cold expands by 0.01 dB at the top step), and the two
  tones sit under the P1dB of a compressing cubic as large as the fitted one.

Planted C1 fault missed after the coils were re-tuned
  C1 at half its side resonated with L1 at 4 GHz while L1 was 0.322 nH. With
  L1 at 0.526 nH it resonates near 3.1 GHz, inside the band that the fit reads,
  and the model row read 0.12 to 1.20 dB, over the limit at fast only (model
  bench on the patched tree, 2026-12-24). The fault now draws the side that
  tunes the tank to 4 GHz (45.4 um), which the row catches at all five
  corners (1.78 to 4.97 dB).

Schematic IIP3 checks out of the third-order region
  After the re-sizing for P1dB, the schematic checks of ``make iip3`` were
  moved to -36 and -30 dBm per tone, under the new P1dB of -16 dBm at typical.
  Two of three failed their slope check (2.48 at 3.2 GHz, 3.31 at 4.0 GHz,
  2026-12-24). Two-tone transients of the schematic at typical from -42 to
  -30 dBm in 3 dB steps showed why: at 4.0 GHz the products grow as the cube
  up to -36 dBm and faster above it, and at 3.2 GHz they do not grow as the
  cube anywhere in that range (the IIP3 read at each step moved from -1.8 to
  +3.8 dBm), as a third-order term that nearly cancels would do. The checks
  are back at -42 and -36 dBm, and a centre whose products do not follow the
  cube is printed as failed with its slopes.

S21 under 15 dB at a crossing after the P1dB sizing
  With gain moved behind g3 for P1dB, S21 at 3 GHz fell to 14.87 dB where ss
  transistors meet bcs passives at 85 C and 1.08 V (``make crossings``,
  2026-12-24), while the five locked corners held 16.00 dB at worst. The bcs
  passives move every resonance up, and the low band edge had the least
  margin. L5, L6 and L7, outside the core, were re-tuned with that crossing
  beside the five corners (Nelder-Mead on .ac runs of the extracted core, B1
  held above 0.12): 3.03, 7.27 and 0.28 nH in place of 2.902, 6.676 and
  0.331 nH. The crossing then read 15.15 dB on those runs, and P1dB at slow
  -19.77 dBm.

K at 1.14 after coils tuned on an edited netlist
  In the third P1dB attempt the coils were first tuned on the extracted
  netlist of the previous core with the new sizes edited into it. On the
  extraction of the drawn core K fell to 1.14 at slow: the edited netlist
  kept the old core's wiring parasitics, not those of the redrawn M4, Cc and
  Rq2 (the cause was not traced further). The coils
  were tuned again on the real extraction (doc/attempts/p1db.rst, attempt 3),
  and K then read 1.50 at slow.

Model IIP3 across the band off the transistors
  With the cubic on the d3 voltage the model read IIP3 at typical 3.2 dB under
  the schematic at 3.2 GHz and 3.8 dB over it at 4.8 GHz (schematic at
  reltol=1e-6, two tones at -36 and -30 dBm, 2026-12-24). d3's response across
  the band follows the output network, while the transistors compress as M3's
  current swings. The cubic is now on M3's current as a function of the g3
  voltage.

Stepped tone read at the numerical floor
  At the corner headers' reltol of 1e-4 the top step of the model bench lost
  0.025 dB at typical against 0.033 dB at 1e-6 (schematic, 4 GHz, -28 dBm,
  2026-12-24), a cubic a quarter too small, which put the model's IIP3 at
  4 GHz 1.1 dB over the schematic's. The steps and the model's two tones now
  run at reltol=1e-6 (decks.TIGHT).

Model parameters at the bounds of their range
  The cards of the earlier form held l6 at 7 uH, r6 at 0.018 ohm, l7 at
  0.12 pH and c6 at 0.23 fF at fast and fast_cold, g_d3 and c_miller at their
  lower bounds at every corner, the series noise voltage at zero at every
  corner, and c_g3 at its lower bound at slow_hot and fast (model bench at five
  corners, 2026-12-24). The form had elements that S21, S22 and the d3
  transfer do not fix, and the bias fit had a resistor and a capacitance for
  each time constant. The forward path is now fitted stage by stage from the
  g3 and d3 transfers as well, with the output match as one high-pass; the
  series noise voltage is gone; the gate resistors are the drawn ones; and
  every fit fails on a parameter at a bound or not fixed by the data.

Stage 1 missed d1 by 2.4 dB at 2 GHz
  Fitted from 2 to 7 GHz, the band-pass of stage 1 missed the transistors' d1
  by +2.4 dB at 2 GHz and -1.8 dB at 9 GHz, and S21 at 4 GHz by 0.9 dB at
  typical (fit of the model bench's .ac data, 2026-12-24). d1 over the
  gate-source voltage falls more slowly above its peak than a resonator does;
  a rational fit of that transfer put a zero in the right half-plane at
  7.0 GHz, M1's gate-drain capacitance feeding the gate's swing forward. With
  that zero (fz1) the model's S21 at 4 GHz lies within 0.1 to 0.32 dB at the
  five corners and within 1.53 dB from 2 to 8 GHz.

A joint fit after the staged one lost its stage 2
  A fit of all stages together, started from the staged values, ran q3 to the
  bound of its range and left k2 and q3, and fo and qo, free to move together
  (2026-12-24): it traded the shape of stage 2 and of the output match against
  stage 1's error in S21. The fit stays stage by stage.

Compiled model 8.8 dB off the fitted equations
  In the third attempt at the IIP3 checks (a form that was not kept), with
  stage 1's cubic written as ``V(g, vss) - c1 * V(g, vss) * V(g, vss) *
  V(g, vss)``, the compiled model's S21 departed from the fitted equations by
  -8.8 dB at 4 GHz at typical, with c1 at zero and with no cubic in the card,
  and the model bench refused it (2026-12-24). The same equations with the gate
  voltage read once into a variable agree to 0.00 dB, so the difference lies in
  how the OpenVAF build on this machine (it reports its version as unknown)
  compiled the repeated probe; the cause inside OpenVAF was not traced. Stage 2's cubic already read
  g3 once. The model's consistency check, which compares the compiled S21 with
  the fitted equations within 0.05 dB, is what caught it.

Planted C1 fault stopped the model bench before its S21
  With every fit failing on a parameter that ends at a bound, the model bench
  on the tree with c1_tuned_in_band stopped at the noise fit, where sv_d1 ended
  at zero at every corner and c_pad at slow was not fixed by the data
  (``signoff sim signoff/lica.toml model`` on a patched copy, 2026-12-24). The
  row model_s21 was then not measured, and signoff takes a crash as no catch.
  The bench now lists such failures, counts them in fit_problems, which the
  project's row model_fit holds to zero, and goes on to measure the model; the
  fault then read s21_error_db of 2.6 to 5.9 dB at the five corners. The
  model's own two-tone at 4 GHz outside the third-order region, which stopped
  the bench at fast_cold in the same copy, and a top step too near P1dB are
  counted the same way.

Supply power over 16 mW in a third of the mismatch samples
  With M0 of two fingers (0.7 um2) under 200 uA, the supply bench at typ with
  30 mismatch samples read 14.71 to 16.81 mW, with 10 samples over 16 mW,
  while the nominal part read 15.54 mW (``signoff sim signoff/lica.toml
  supply --corner typ --samples 30``, 2026-12-24). M0's threshold mismatch
  sets both stage currents, and the mirror ratios spread by sigma 3.5 and
  4 %. M0 went to four fingers under 365 uA and the coils were re-tuned; the
  same run now reads 14.13 to 15.63 mW, on the extracted core as before. The power attempt record gives the
  three attempts.

Bench reference mirror out of saturation at 380 uA
  The bench fixture's PMOS mirror (200 um by 2 um on each side), sized for
  200 uA, delivered 369 uA instead of 380 uA at slow, where the 1.08 V supply
  leaves it the least headroom (``signoff sim signoff/lica.toml supply`` at
  the five corners, 2026-12-24). Both sides went to 400 um by 2 um, so that
  the current density stays near that of the 200 uA mirror; for 365 uA it now
  delivers 356.5 to 368.6 uA over the five corners (``make supply-corners``,
  extracted core, 2026-12-25), as close as the 200 uA mirror came to its own
  value (195.0 to 201.8 uA).

S21 under 15 dB at a crossing after the reference was lowered
  Lowering the reference to 380 uA met the power row but took S21 at the
  crossing of ss transistors and bcs passives at 85 C to 14.79 dB (``make
  crossings``, 2026-12-24), while the five corners held 15.57 dB at worst.
  The coils and the reference were then searched together over the five
  corners and the six crossings (third power attempt).

Model IIP3 checks moved by the coil re-tune
  After the coils were re-tuned and the reference set to 365 uA, the model's
  IIP3 at 4.8 GHz at typical lay 3.54 dB over the schematic's converged
  two-tone IIP3, and at 3.2 GHz at slow 2.01 dB under it (``make iip3``,
  2026-12-25); before, only 3.2 GHz at typical missed. The model keeps M3's
  cubic alone, whose frequency dependence follows stage 1's gain, while the
  transistors' products did not move the same way; the cause in the
  transistors was not traced. Both checks stand in signoff/pending, and the
  model description says how far to trust the model's IIP3 there.

Stress bench stopped at the two 1.32 V corners
  The first cut of the stress bench failed at fast_cold with "the devices and
  pairs differ between the powers" (``signoff sim signoff/lica.toml stress
  --corner fast_cold``, extracted core, 2026-12-24). Its column away from the
  supply reads only the pairs that sit under the rating with no tone, and the
  crossing code required every pair. It now requires only the pairs that it
  is given, and a test holds the subset case.

Stress record at fast not settled in 40 ns
  At fast, +10 dBm, M1's gate-drain peak moved 5.55 mV between the last two
  10 ns windows of a 40 ns record, over the 5 mV that the bench allows (the
  same run form at fast, extracted core, 2026-12-24). The cause inside the
  circuit was not traced beyond the slow recharge of g1 through RG1 that the
  bench's comment describes. A record that still moves is now run once more
  at 80 ns, and the bench fails if that one moves too.

Supply corners ran the power samples at every corner
  With the row power_mismatch in signoff/lica.toml, ``make supply-corners``
  ran its 30 mismatch samples at each of the five corners on one thread and
  had not finished after 20 minutes (2026-12-25), since signoff sim holds a
  row at every corner that it is given. The target now passes ``--samples
  0``; the whole run holds the samples at typ.

Bypass S11 at -7.6 dB with the T alone
  The first cut of the bypass had the T of two 200 um series switches and a
  50 um shunt, with the input disconnect of 300 um. Bypass S11 rose to -7.6 dB
  and S22 to -7.4 dB at 5 GHz (bypass bench on the schematic, typ, 2026-12-25):
  RFIN looked into about 28 - j26 ohm, the junctions of four wide switches
  that sit at 0 V. Halving the disconnect gained only 1.3 dB. A coil L8 from
  the T's middle node to VSS now resonates that capacitance near 4 GHz; the
  shunt switch shorts it in high gain. Bypass S11 went to -13.3 dB and S22 to
  -12.5 dB (same bench, 2.9 nH).

High-gain S21 and S11 lost to the switches at RFIN
  With the off T and the on disconnect at RFIN and the coils unchanged, S21
  fell at the 3 GHz edge from 15.96 to 14.47 dB at slow_hot and 14.38 dB at
  fast, and S11 rose to -6.88 dB at fast (sparam bench on the schematic,
  2026-12-25). The switches' junctions add shunt capacitance ahead of the tank
  and pull Re(Zin) down at 3 GHz. The coils were re-tuned with the switches in
  place; the disconnect's 2.9 ohm at slow_hot costs about 0.085 dB of noise
  figure directly, and the re-tune trades more of the noise margin at
  slow_hot for S21 and S11.

Mode fit judged the decode in the middle of an edge
  The model bench's first fit of the mode states read the settled decode
  levels at the BYP crossing itself, where BYP stood at 0.47 of VDD, and
  refused the record as unsettled (model bench on the schematic, typ). It now
  reads them 2 ns ahead of each edge.

x1 floating in bypass stalled the stress bench
  In bypass the cascode node x1 between M1 and M2 has no DC path, since g1
  and vc are both held low. Under a +10 dBm tone it drifted from +0.04 V to
  -0.055 V over about 480 ns and M2's drain-source peak rose from 1.21 to
  1.31 V, so the stress bench's 80 ns rerun refused the record as unsettled
  (stress bench in bypass, schematic, typ). SX1, a 1 um switch from x1 to VSS
  on enb like SG1, now holds x1 whenever the amplifier is off.

Sequence check read the next pin edge into its supply average
  The sequence bench's first run on the extracted core counted 20.7 uA of
  supply current in bypass at 2000 ns, over its 20 uA bound (``signoff sim
  signoff/lica.toml sequence --corner typ``, 2026-12-25). The 10 ns average
  closed on the sample where BYP fell, and the decode's switching current on
  that edge alone lifts it by tens of uA; the supply in bypass was 21 nA. The
  window now closes 2 ns ahead of each pin edge.

Antenna violations on the decode's delayed nets
  The first drawn decode failed the kit's antenna deck (Ant.b, Metal4 to
  TopMetal2) on the gates of MN1C, MP1C, MN4C and MP4C: bypd and bypnd
  reach their gates only through the poly resistors RDA and RDB while they
  carry the trunks and the delay MIMs' top plates, so no diffusion protects
  them (``make antenna``, 2026-12-25). The kit's dantenna diodes fixed the
  rule but stalled ngspice: a 2.5 us supply transient on the extracted core
  took over 13 minutes instead of 13 s once bypd and bypnd switched. Two off
  NMOS, MDA1 and MDA2, whose drains sit on those nets, now protect them; the
  deck counts any connected source or drain as a diode.

Model's supply step at the BYP edge
  At fast the model's run into bypass stopped with "Timestep too small" on
  the fixture's supply node: the model dropped its whole supply current,
  about 13 mA, on BYP's edge into the 0.5 nH supply feed (model bench on the
  schematic). The model's supply current now follows the disconnects' gate
  lag, about 2.7 ns.

Model bench at slow and slow_hot after the re-tune
  The whole run after the second coil re-tune had no model figure at slow,
  where the model's record into high gain still moved 0.08 dB between its
  last two windows at 360 ns, and a fit problem at slow_hot, where the
  output one-port's series coil ran to zero (``signoff run
  signoff/lica.toml``, 2026-12-25). The model's wake-up and change into high
  gain now run to 600 ns, and the output one-port is fitted from 2.5 to
  7 GHz, which fixes the coil at every corner for an S22 error under 1 dB in
  band.

CI over 30 minutes with the bypass
  The first whole run with the bypass took 2431 s alone (``signoff run
  signoff/lica.toml``, 2026-12-25): the mode change into high gain took about
  12 minutes a corner and started only as the wake-ups ended. The wake-up run
  went from 600 to 360 ns (the same wake-up within 1 ns), the power samples
  moved to a 400 ns bench, and the stress bench now runs beside signoff run,
  but .ci/run still took 2907 s. The cause was the netlist, not the benches:
  Magic writes every finger as an instance of its own, 591 MOS in the core
  against about 30 in the schematic, and each costs a PSP evaluation at
  every time step. The core is now simulated from its extraction with
  identical fingers folded into m (make extracted, lica/fold.py, the cell's
  extracted key), the same circuit: the wake-up at typical read the same
  figures to six digits in 68 s against 387 s (ngspice alone, 2026-12-25).

S21 under 15 dB where ss transistors meet bcs passives
  make crossings with the bypass read S21 of 14.45 dB at slow_bcs_hot
  (2026-12-25, extracted core). The bcs corner takes the poly resistors 10%
  under typical, so Rq and Rq2 de-Q both stages about 20% harder there than
  at slow_hot, which has wcs passives, and the re-tune with the bypass had
  weighed the five locked corners only. The coils, Rq and Rq2 were searched
  again over the locked corners and the crossings together
  (attempt record: S21 at the crossing slow_bcs_hot).

Stability lost to a search that read no K
  The first search for the crossing raised S21 at slow_bcs_hot to 15.23 dB,
  but K fell from 2.24 to 1.35 at slow and to 1.10 at slow_cold_high, where
  S22 rose to -0.4 dB at 4.5 GHz (``signoff sim`` of sparam, 2026-12-25). The
  search now holds K from the same runs at nine cases.

Supply power over mismatch at the limit
  After the re-tune over the crossings, 30 mismatch samples on Magic's
  netlist put typical power at 16.009 mW at worst (sigma 0.43 mW around
  14.97 mW), while the folded netlist's samples read 15.67 mW. The reference
  went to 355 uA and the coils were searched again
  (attempt record: Supply power over mismatch, attempt 4).

Benches that refused the folded core
  With the core named in the cell's extracted key, signoff heads its netlist
  'extracted by the project', and the model and stress benches, which looked
  for Magic's header, failed at typical ('lica_core is not the extracted
  core', ``signoff sim`` of each, 2026-12-25). One reader,
  lica.fold.is_extracted, now takes either header from any comment line of
  the netlist, since a bench's cells.spice puts its own line first; the model
  bench, the stress bench, the crossings, the results table and the datasheet
  use it.

Model IIP3 moved by the re-tune over the crossings
  After the re-tune (Rq from 200 to 236 ohm, the coils and a 355 uA
  reference) make iip3 (2026-12-25) found the model within 1.5 dB of the
  schematic at two of six checks, against four before: at typical it lies
  2.95 to 6.76 dB over the schematic. At typical and fast M3 sits near the
  sign change of its cubic, so the model's small fitted cubic moves with
  every re-tune (its IIP3 at 4 GHz went from -0.9 to +2.2 dBm at typical),
  while stage 1's expansion, which the model leaves out, sets the schematic's.
  The folded and the unfolded netlists gave the same card. Not mended: the
  four checks stand in signoff/pending, and the model's description and the
  datasheet say where not to trust it.

Break before make lost on a slow BYP ramp
  The decode's RC delays order a mode change only while BYP's edge is much
  shorter than they are. At the slow corner the T begins to close at a lower
  BYP than the one at which BYP's inverted copy cuts the amplifier, and on a
  slow rising ramp the T's RC copy follows BYP closely, so the T closes with
  the amplifier on and the loop of RFIN, the amplifier, RFOUT and the T
  oscillates until the amplifier is cut. It was found in transients of the
  extracted core at slow with BYP on linear ramps of 300 ns and longer, made
  outside the project's benches and not kept; the sequence, mode_bypass and
  mode_gain benches drive BYP from a kit buffer on a 0.1 ns ramp, so none of
  them saw it. Not mended in the circuit: both pin tables ask for BYP from a
  logic gate with a fast edge, and the datasheet (Modes), the README and
  design review row B9 say where break before make holds.

Datasheet figures above the project's own checks
  The datasheet's IIP3 rows printed the model alone, 2.2 dBm at 4 GHz at
  typical (model bench of the whole run, 2026-12-25), where the IIP3 records'
  schematic check lies 2.95 dB under it (make iip3, 2026-12-25), and the
  first paragraph of the datasheet and of the README gave the bypass loss as
  about 1.5 dB, a figure written by hand, where the bypass rows give up to
  2.1 dB over the band (extracted core, bypass bench of the same whole run).
  The generator now gives, at each corner, the schematic's converged check
  where it lies under the model, leaves out a Max that only the unchecked
  model gives, and takes the loss from the bypass S21 row.
