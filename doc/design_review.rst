Design review
=============

The plan was reviewed before any circuit was drawn. Each reviewer took the
specification and the plan alone and worked concrete cases through them by
hand. The table keeps each finding, what was done about it, and the bench or
run that now covers it. A second reading of the plan added row 9, and rows 10
to 12 come from measurements on the first sized cut. Rows 13 to 16 come from
measurements on the drawn core, and rows M1 to M4 from a reading of the draft
of the model step by a reviewer who had no part in it. Rows M5 to M7 come from
a review of the model, its cards and its IIP3 records against simulations of
the transistors. Rows X1 and X2 come from runs of the kept core over 30
mismatch samples at the worst corners and under one strong 4 GHz tone. Rows B1
to B9 and O1 come from a reading of the gain-step bypass and of a shunt-feedback
output match by reviewers who had no part in them; nothing was simulated in
that reading, and the bypass as built answers each row as the last column
says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - S21 at the band edges. A budget of 18 dB at 3 and 5 GHz at typical
       leaves about 14 dB at slow_hot, and wcs capacitors detune each stage
       by 5%.
     - high
     - Both loads are de-Q'd (Rq across L4, Rq2 at the stage-2 drain) and the
       stages are tuned apart. The first cut is sized on typical, slow_hot and
       fast_cold together.
     - sparam bench, row s21_min at every corner
   * - 2
     - S11 at the corners. The mirror holds the current, so Re(Zin) = gm L3 /
       Ct falls at slow_hot and rises at fast_cold, and a 5 pF C2 with the tank
       left about -7.1 dB at both.
     - high
     - C2 near 10 pF and Ct = Cgs1 + C3 near 0.8 pF, sized at the corners.
     - sparam bench, row s11_max at every corner
   * - 3
     - Noise figure peaks at 5 GHz, where the gate loop's reactance grows.
       At 7 mA no single Ct met both S11 and NF at slow_hot.
     - high
     - M1 is 90 fingers of 2.7 um at about 8 mA, so Cgs1 is most of Ct and C3
       stays near 0.46 pF. NF is budgeted at 5 GHz, slow_hot.
     - noise bench (NF at 3, 4 and 5 GHz), row nf_max at every corner
   * - 4
     - Mirror tracking. With the cascode gates on VDD, the diode M0 sits at
       Vds = Vgs while M1 sits near 0.35 V, and at L = 0.13 um the stage
       currents move 10 to 40% with corner.
     - high
     - M0 sits under the replica cascode M0c, gated from vc with M2 and M4,
       and the diode is taken at M0c's drain.
     - supply bench prints I(M1)/IREF and I(M3)/IREF at every corner
   * - 5
     - Bench reference. A kit PMOS with a fixed gate bias gives 115 uA at slow
       and 300 uA at fast_cold, so corners would be judged at a bias that the
       chip's generator never gives.
     - medium
     - The bench mirrors an ideal 200 uA 1:1 through kit PMOS from its own
       supply.
     - supply bench prints IREF at every corner
   * - 6
     - Power-down leakage. LV NMOS off-current of about 30 nA/um at 85 C and
       1.32 V lets M1 and M3 leak microamps with nothing stacked above them.
     - medium
     - The cascode gates sit on vc, which is pulled to VSS in power-down along
       with g1, g3 and vb, and Sref and Sc open.
     - row pdown at fast; the planted fault sref_gate_on_vss (Sref left
       closed) must fail it
   * - 7
     - P1dB. Stage 2 in class A swings about +1 dBm, so 25 dB of gain at
       4 GHz gives an input P1dB near -25 dBm. The plan had also moved every
       bench to the extracted netlist.
     - low (stretch)
     - Gain near 21 to 23 dB at 4 GHz. p1db is a command bench on the schematic
       netlist.
     - stretch row p1db at slow
   * - 8
     - Wake-up time constant. RG and MIM both +10% at wcs give tau near 35 ns.
     - low
     - Budget tau at about 50 ns with the larger C2, and wake-up at 200 to
       250 ns.
     - row wake at every corner
   * - 9
     - Model agreement. Once the core is drawn, a model fitted to schematic
       S-parameters and compared with its own schematic run prints an error
       near 0 while the extracted core is 1.5 dB lower, and a signed error
       lets a model 3 dB low pass a lone max of 1 dB.
     - high
     - Not built yet. The model bench must take the S-parameters for its fit
       and its comparison from the extracted core once it is drawn, keep only
       the cubic fit on the schematic, and print the absolute error.
     - listed as open in signoff/pending (model)
   * - 10
     - Wake-up read against a level that is still moving. Run to 1.5 us at
       slow, the amplitude over the last 100 ns was 0.15 dB above the 370 to
       420 ns window that the bench took as settled, so wake-up was 246 ns
       rather than 236 ns. g1 charges through RG1 with a time constant near
       69 ns.
     - medium
     - The bench runs to 600 ns and the measurement fails where its last two
       50 ns windows differ by more than 0.05 dB. RG1 went from 8 to 5 um
       (4.3 to 2.8 kohm), which costs 0.05 dB of NF at slow_hot. On the
       extracted core wake-up is 202 ns at slow, with 0.0025 dB between the
       windows.
     - row wake at every corner; known-answer tests of a tone with a second,
       slow time constant in tests/test_wakeup.py
   * - 11
     - IREF pin compliance. At slow the pin sat at 0.885 V on 1.08 V, 137 mV
       above vb across Sref, leaving a chip's reference source under 0.2 V.
     - medium
     - The PMOS half of Sref went from 8 to 40 um. The drop is 37 mV at slow
       and the pin sits at 0.79 V there, 0.29 V below the supply. The README's
       pin table gives the compliance.
     - supply bench prints iref_pin_v and sref_mv at every corner
   * - 12
     - Margins too thin to survive extraction. NF was 4.26 dB at slow_hot and
       S11 -7.95 dB at fast on the schematic, and S21 peaked at 24.1 dB near
       4 GHz against 18.3 dB at 5 GHz.
     - high
     - Re-centred at the five corners and two crossings, then the coils
       re-tuned on the extracted core (doc/attempts/extraction_margins.rst).
       On the extracted core NF is 3.86 dB at slow_hot and S11 -8.81 dB at
       fast, at 14.72 mW. S21 is no flatter, because its peak is the Q of the
       input network that NF needs, and its least is 16.60 dB at slow_hot.
     - rows nf_max, s11_max, s21_min and power on the extracted core; the
       crossings run (doc/crossings.rst)
   * - 13
     - P1dB ran without wire loads. benches/p1db.py took its netlists from the
       schematic list of lica_core in signoff/lica.toml, which names the bare
       LVS netlists, so the row that stays on the schematic ran on a netlist
       with no wire load.
     - medium
     - The bench builds lica_core from the loaded leaves (lica/schematic.py)
       and fails on a leaf that holds no cparasitic. The model's cubic steps
       use the same netlist.
     - p1db bench; tests/test_schematic.py
   * - 14
     - P1dB had no recorded attempt. -27.7 dBm at slow against -20 dBm, with
       the 4 GHz tone on a peak 7 dB above the band edges.
     - low (stretch)
     - An analysis of what bounds P1dB on 1.08 V (M3's drain headroom under
       M4) and three attempts on transistors, in doc/attempts/p1db.rst. Gain
       moved from stage 1 into stage 2 and M4 has twice M3's fingers; the row
       reads -19.77 dBm at slow and every other row holds at all five corners
       on the extracted core. After the re-tune for power over mismatch
       (row X1) it reads -19.24 dBm (whole run of 2026-12-24).
     - stretch row p1db at slow; doc/attempts/p1db.rst
   * - 15
     - Wake-up starts after a dead time. At slow the output stays under 1 mVpp
       for 60 ns after EN rises while IREF alone charges vb, g1 and C2, which a
       single RC from EN cannot follow.
     - medium
     - The model's bias states (vb fed from IREF through the reference switch,
       g1 and g3 through their resistors) are fitted to a transient without a
       tone, and each stage's gain follows the square root of its current.
       The datasheet shows the transistors' envelope with the model's.
     - model bench (wake_ns); ``make envelope`` into doc/model.rst; datasheet
   * - 16
     - S22 was judged nowhere. It reached -7.66 dB at fast_cold and -6.85 dB at
       4 GHz at slow.
     - low
     - The datasheet gives S22 at every corner, and the model carries an output
       one-port fitted to S22, whose greatest error the model bench prints.
       The core kept for P1dB gives S22 up to -1.49 dB at slow; its cost and
       the S21 that a better S22 would take are in doc/attempts/p1db.rst.
     - sparam bench (s22_max_db); model bench (s22_error_max_db); datasheet
   * - M1
     - CI time. An enable transient carrying the tone costs as much as the
       wakeup bench, and 14 cubic steps as much again, so with its fault rerun
       at five corners CI would reach 31 to 45 minutes.
     - high
     - The enable states come from a transient without a tone at steps of
       1 ns, and the cubic from four 20 ns steps. The model bench takes about
       50 s a corner.
     - model bench time per corner; CI time
   * - M2
     - The model row could not fail. A fit that reads the same .ac at 4 GHz
       that the row compares reads near 0 dB whatever the transistors do, and a
       mis-sized C1 would be followed by a free-form fit.
     - high
     - The model's form is fixed and its input match holds no tank. Every
       linear parameter is fitted outside 3.7 to 4.3 GHz, the fit fails only on
       a numerical error, and a C1 that tunes the tank into the band is
       planted in the schematic and the layout together.
     - fault c1_tuned_in_band on spec:model_s21; tests/test_model_fit.py (notch,
       excluded band); clean error at five corners
   * - M3
     - IIP3 away from 4 GHz was free. S21 fixes only the product of the gains
       before and after the cubic, tones at 3.0 and 5.0 GHz leave the band,
       and steps near P1dB skew a cubic fit.
     - medium
     - The cubic sits at d3, which compresses first, and the d1 and d3
       transfers join the fit. Centres run from 3.1 to 4.9 GHz with tones
       20 MHz apart. The bench refuses a top step that loses more than 0.3 dB.
       The schematic's own two-tone IIP3 at 3.2, 4.0 and 4.8 GHz at typical is
       recorded beside the model's.
     - doc/iip3.rst with its schematic check
   * - M4
     - The model had no IREF pin, so it could not replace the macro in the
       fixture and its dead time could not follow IREF.
     - medium
     - The subcircuit has the macro's six pins in its order. IREF draws the
       reference through the reference switch onto the modelled vb, which
       settles at the transistors' pin voltage, and the switch opens when EN
       is low.
     - model bench runs in the unchanged fixture
   * - M5
     - The cubic sat on the wrong node. The model drew its cubic current from
       the d3 voltage, whose response across the band follows the output
       network, while the transistors compress where M3's current swings. The
       model's IIP3 at typical lay 3.2 dB under the schematic's at 3.2 GHz and
       3.8 dB over it at 4.8 GHz.
     - high
     - The cubic is on M3's current as a function of the g3 voltage, read from
       the gain to d3 against the g3 amplitude of a stepped tone, and the g3
       transfer joins the fit, so the gain split before and after the cubic is
       the transistors'.
     - make iip3, six schematic checks at typical and slow within 1.5 dB or
       listed as misses (IIP3 records)
   * - M6
     - The schematic checks read a numerical floor. At reltol=1e-4 the
       third-order product at 3.2 GHz and -36 dBm read -88.7 dBm against
       -95.7 dBm at 1e-6, so the check called 3.2 GHz not cubic and read IIP3
       about 3 dB low; the stepped tone's compression at 4 GHz read a quarter
       low for the same reason.
     - high
     - The stepped tones and the model's two tones run at reltol=1e-6, and
       each schematic check stands at the loosest reltol whose IIP3 moves by
       0.3 dB or less against a run ten times tighter.
     - make iip3 (reltol and move of each check); model bench steps
   * - M7
     - Parameters that the data did not fix. At fast and fast_cold l6, r6, l7
       and c6 ended at the bounds of their range, and f2, named as stage 2's
       pole, sat at 4.06 GHz at typical and 9.4 GHz at fast; elements named
       for L6, L7 and C6 with such values mislead, and such a form can swing
       out of band.
     - medium
     - The forward path is a cascade fitted stage by stage from the transfer
       across each stage, with the output match named as the high-pass it is.
       Each fit fails where a parameter ends at a bound or spreads by more
       than 0.5 in its logarithm for residuals in error by 1 %, and the noise
       and bias fits do the same.
     - model bench at five corners; tests/test_model_fit.py (extra zero and
       pole, bound, noise source at zero, product of two parameters)
   * - X1
     - Supply power over mismatch at typ: 14.71 to 16.81 mW over 30
       samples, sigma 0.557 mW, 10 samples over 16 mW. The mirror ratios
       spread by sigma 3.5 % (M1) and 4 % (M3), set by the threshold
       mismatch of M0, two fingers of 2.7 um at 0.13 um.
     - high
     - M0 and M0c went to four fingers of M1's unit under a 365 uA
       reference, with M1 at 24.75 and M3 at 10 times M0, and the coils were
       re-tuned over the five corners and the crossings. Power at typ now
       reads 14.13 to 15.63 mW over 30 samples (extracted core, whole run
       of 2026-12-24; power attempt record).
     - rows power_mismatch (typ), s21_min_mismatch and nf_max_mismatch
       (slow_hot) and s11_max_mismatch (slow_hot since the re-tune over the crossings; fast_cold before), 30 samples each
   * - X2
     - No check of device voltages: the tuned drains swing above VDD, so a
       strong tone in high gain puts more than the thin oxide's 1.32 V
       across some devices, and signoff does not check voltages across
       devices.
     - high
     - The stress bench reads the largest |Vds|, |Vgs| and |Vgd| of every
       MOS of the extracted core under a 4 GHz tone stepped from -20 dBm,
       and the datasheet's absolute maximum ratings give the input power at
       which the 1.32 V rating and the 2.0 V breakdown are first passed at
       each corner. No device passes 2.0 V at 0 dBm at any corner; the first
       to do so is M1's gate-source, at +9.3 to +10.0 dBm (make stress,
       extracted core, 2026-12-24). The bypass is to
       carry strong signals, and its stress is added with it.
     - stress bench at the five corners in the whole run; datasheet,
       Absolute maximum ratings
   * - B1
     - With a T switch alone, the off amplifier's input branch (L2, C2, C3
       and the off M1 over L3) resonates at 3.5 to 4.2 GHz at 15 to 24 ohm,
       so bypass S11 is -4.3 dB at 4 GHz and S21 ripples 5.7 dB.
     - high
     - The input disconnect SDI (300 um) sits between RFIN and t0, ahead of
       the tank, and opens in bypass. Its 2.9 ohm at slow_hot costs about
       0.25 dB of noise figure, and the coils were re-tuned with it drawn.
       Bypass S11 is -10.59 dB at worst (slow_hot) and the ripple 0.64 dB
       (whole run of 2026-12-25, extracted core).
     - bypass bench at five corners (rows byp_s11_max, byp_s21_ripple);
       noise and sparam benches with SDI drawn
   * - B2
     - The off output stage stays near 36 to 60 ohm at RFOUT and leaves
       bypass S22 near -8 dB.
     - high
     - The output disconnect SDO (200 um) between C5 and mx, where the
       channel sits at 0 V through L6, opens in bypass. Bypass S22 is
       -10.97 dB at worst (slow_hot, same run).
     - bypass bench, row byp_s22_max
   * - B3
     - The resonant off M1 swings g1 at 2.5 to 3.5 times RFIN and
       compresses the bypass well below 0 dBm.
     - high
     - Removed by the input disconnect of B1. Bypass input P1dB is +7.4 dBm
       at fast and +10.9 dBm at slow (same run).
     - bypass_p1db bench, row byp_p1db at slow and fast
   * - B4
     - Channels biased above VSS cut the switches' overdrive and compress
       earlier.
     - medium
     - The T's channels sit at 0 V DC (RFIN through the port, RFOUT through
       L7 and L6, tm through L8), and each series gate is fed through
       10 kohm so that Vgs follows the tone.
     - bypass_p1db bench at slow and fast
   * - B5
     - A shunt switch left off in high gain leaves K at 0.9 to 2.4 and no
       row holds the isolation.
     - medium
     - SH shorts the T's middle node in high gain, and the project row
       s12_max holds S12 at -35 dB or less; it is -40.8 dB at worst
       (fast_cold, same run).
     - sparam bench, row s12_max at every corner
   * - B6
     - A bypass loss set by series on-resistance ties loss to match: -3 dB
       needs 2 Ron of 41 ohm and leaves S11 at -10.7 dB before any
       parasitic, and Ron moves 2 to 2.5 times over the corners.
     - high
     - ST1 and ST2 are 200 um each, 2 Ron of 8.6 ohm at slow_hot and 5.0
       ohm at fast_cold, and the S21 row is one-sided (-5 dB or more). The
       switches' capacitance is resonated by L8 at the T's middle node.
     - bypass bench, which prints 2 Ron (ron2_ohm) at every corner
   * - B7
     - With the disconnect at t2, RFIN in bypass still carries the tank, t1
       and L2 into t2: about 381 fF at 5 GHz and -10.8 dB of reflection on
       its own.
     - high
     - The disconnect is ahead of the tank (B1). The switches were redrawn
       with their drain and source buses on opposite sides, which halved the
       coupling across each (rfin from 201 to 117 fF, extracted), and L8
       was tuned on the extraction.
     - bypass bench at five corners, rows byp_s11_max and byp_s22_max
   * - B8
     - A fault that leaves the T's shunt off lands within about 1 dB of a
       -35 dB isolation row and passes or fails with phase.
     - medium
     - The planted fault drives the shunt's gate from BYP instead of its
       complement, in the schematic and the layout alike: in bypass the
       shunt conducts and bypass S21 falls to -10.8 dB (bypass bench at typ
       under the fault). The isolation row stays at -35 dB.
     - fault bypass_shunt_on_byp on row byp_s21_min
   * - B9
     - When BYP rises, the T's gates charge while vc and g1 still hold the
       amplifier on, so RFIN, the amplifier, RFOUT and the T form a loop
       with 12 to 18 dB of gain.
     - medium
     - For a fast BYP edge the decode breaks before it makes: the
       amplifier's enable and the disconnects follow BYP at once, and the
       T's enable waits for an RC copy of BYP (25 kohm, 1 pF), about 17 ns;
       on BYP falling the T opens at once and the amplifier waits as long.
       The decode holds no state. The change into bypass takes 18.5 to 35.3
       ns and into high gain 113.5 to 184.8 ns, with no cycle above the
       settled level (``signoff run signoff/lica.toml``, 2026-12-25). A
       slow rising BYP ramp at slow fails: the T closes with the amplifier
       on, and the loop oscillates until the amplifier is cut; BYP must
       come from a logic gate with a fast edge.
     - mode_bypass and mode_gain benches, which count a cycle more than 1
       dB above the settled level from the BYP edge on; sequence bench (BYP
       pulse, EN falling in bypass, EN rising with BYP high); all drive BYP
       from a kit buffer's fast edge
   * - O1
     - Shunt feedback from d3 to g3 to match the output: with the output
       resistance equal to the load the loop gain is below 1 for any Rf, so
       only 57 to 64% of M3's current reaches the load, and S21 stays under
       15 dB with S22 at -10 dB.
     - high
     - Plan dropped. At 16 mW a matched output and the P1dB stretch row
       can't both hold in this architecture, so high-gain S22 stays as the
       P1dB sizing leaves it and the datasheet gives it at every corner. The
       bypass mode is matched.
     - P1dB attempt record; datasheet S22 at every corner
