Design review table
===================

Every finding of the reviews of the plan and of the first whole circuit (R1-R21), and the case
of the second review of the plan (2-1), with the failing case, its severity, the fix or the
reason for none, and the run that shows it. Unless a row says otherwise, figures come from the
CI run of commit 6e6141d: "extracted" is ``signoff run signoff/lna.toml`` (the extracted core
with its inductor models), "schematic" is ``signoff run signoff/lna_schematic.toml``. The
README's results table of that commit held every figure of that run. Sizes and figures here
are those of the circuit of 6e6141d; the mend of F18 has since changed M1, M2, M3, M4, R_D1,
R_D2, XRR and the coils, and the second table below gives the present figures.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 37

   * - #
     - severity
     - failing case
     - fix
     - shown by
   * - R1
     - high
     - CG with +7 dB of gain left R_D1, M2 and R_D2 at NF near 7 dB
     - gain moved into the CG (+12 to +13.6 dB at 3.1 GHz), small CS
     - noise bench at every corner: NF worst 5.65 dB extracted, 5.78 dB schematic (ss_hot);
       sp prints each stage's gain
   * - R2
     - high
     - R_p of the T-match falls as w^2 and dominates NF at 3.1 GHz
     - L_s 5.8 nH with R_s 5 ohm: R_p(3.1 GHz) = 500 ohm, 50/R_p = 0.10
     - noise prints NF at 3.1 GHz; at ss_hot the worst NF sits at 3.1 GHz, within the limit
   * - R3
     - medium
     - a -4 dB follower needs 46-65 mS
     - follower budgeted at -6 to -7 dB, M3 80 um at 6.5 mA
     - sp prints the follower's gain at 3.1, 6 and 10.6 GHz at every corner
   * - R4
     - high
     - compression at the highest-gain corner meets the follower's current
     - follower at 6.5 mA; compression then set by M2's swing at D2 (F14), mended by the wider M2
       and the lower mid-band gain (F18)
     - mended: p1db -17.99 dBm extracted at ff_cold_low, p1db_mismatch -18.13 dBm (sign-off run
       of commit 6453c5b, below)
   * - R5
     - medium
     - M3's Cgd carries raw VDD ripple into D2
     - own RC section for VDDB (5 ohm, 39 pF)
     - psr row: -17.70 dB worst (ff_cold, extracted)
   * - R6
     - high
     - corners paired the passives so as to cancel the gain spread
     - superseded by R10
     - see R10
   * - R7
     - medium
     - bias copies did not reproduce their devices' DC conditions
     - replica with 20 (R_s + R_Ls); each copy held near its device's VDS
     - schematic rows i_m1, i_m2, i_m3 at every corner: 3.42, 4.11 and 6.56 mA at tt against
       3.5, 4.0 and 6.5 mA; M1 / (20 replica) 0.98 at tt (headroom bench)
   * - R8
     - high
     - R_s's drop starved the replica's PMOS feed at ss_cold
     - SRC1 about 92 mV at tt; feed sized for 1.14 V
     - schematic row feed_headroom: 117 mV worst (ss_hot), 131 mV at ss_cold
   * - R9
     - medium
     - mismatch sampled where nothing binds
     - s21_mismatch at ss_hot, p1db_mismatch at ff_cold_low; matched devices separate
     - s21_mismatch 8.94 dB extracted (8.58 schematic); p1db_mismatch open (R4)
   * - R10
     - high
     - slow corners with low rppd hid the headroom limit at 1.14 V
     - lock copied (slow corners wcs, fast bcs, ff_cold_low added); circuit mended (F8, F10)
     - every locked row at the five corners in both configurations; the crossings show that
       the low-rppd slow, hot case binds again once headroom is relieved (F15, since mended: R22)
   * - R11
     - high
     - no margin left for the wiring
     - schematic margins widened (F10), then the RF nets redrawn short on the top metals (F12)
     - README results, schematic and extracted rows of the same run: S21 at ss_hot 8.72
       schematic, 9.08 extracted; the aims (9 dB, 5.5 dB, -19 dBm) are met only for S21 on the
       extracted core
   * - R12
     - high
     - VB3 hung from VDD; M4 34 mV over VDSAT at ss_hot
     - G3 biased from VDDB through R_b3, M4 390 um at l = 0.2 um (F8)
     - schematic row m4_headroom: 85.7 mV worst (ss_hot); every stage device and the feed
       keep 85 mV or more at the five corners; the crossings find M1 at 24 mV at ff, 1.14 V,
       85 C, high rppd (F15, since mended: R23)
   * - R13
     - medium
     - gain not flat (3.3 dB ripple at tt)
     - stagger tuning re-balanced on the schematic (3.3 dB at tt after F10)
     - open: s21_ripple 2.29 dB at tt extracted (commit 6453c5b), pending; four attempts in F19
   * - R14
     - medium
     - benches probed devices by name
     - benches of lna.toml read nodes, coil currents and the supply current; device probes only
       in the headroom bench of lna_schematic.toml
     - function, p1db and power run on the extracted core at every corner (F9)
   * - R15
     - low
     - review table in docs/review.md without severities
     - this file; docs/ moved to doc/
     - this file
   * - R16
     - low
     - block files opened with long summaries
     - block files, benches and scripts open with one short line, keep labels and a short reason
       beside each device; the design's reasoning is in the datasheet's design section
     - reading ip/, benches/ and doc/datasheet.md
   * - R17
     - high
     - device probes void runs on the extracted core
     - as R14, plus signoff/lna_schematic.toml with headroom and stage-current rows
     - both configurations in CI, SIGNOFF OPEN with only pending rows failing
   * - R18
     - high
     - removing wire loads for LVS would drop them from simulation
     - layout/lvs_netlist.py writes the LVS netlist without the wire loads (the cparasitic
       estimates then, the instances of the extraction's loads in ip/lna_wires.sp since F30);
       the block files keep them
     - LVS match in signoff/lna_core.toml; schematic runs keep the loads
   * - R19
     - medium
     - a layout fault cannot be caught by the kind-models configuration
     - the layout fault (mirror_vdd_via: TopVia1 left out of the bias mirror's VDD tap) is a
       [[fault]] of signoff/lna_core.toml, rebuilt by make -B gds
     - faults check of signoff/lna_core.toml in the CI runs of commits 0d21374 and 4c98278:
       caught by lvs (the mirror's sources cut off from VDD)
   * - R20
     - medium
     - extracted wiring did not follow the capacitance corner
     - layout/cpara.py writes every wiring capacitor with m={cap_cpara}; lna.toml signs off on
       that netlist (extracted = ...)
     - tests/test_cpara.py; the extracted rows at ss_hot and ff_cold
   * - R21
     - medium
     - flatness gated nothing
     - own row s21_ripple (at most 2 dB at tt) in signoff/lna.toml
     - open, pending (see R13)
   * - 2-1
     - high
     - RF rows gated only on the schematic
     - lna_core takes its layout in signoff/lna.toml, so every locked row runs on the extracted
       core at the five corners
     - signoff/lna.toml in CI: every locked row judged on the extracted netlist

Review of the drawn core and of the gain mend
---------------------------------------------

The findings R22-R30, R33 and R35 of the review of the drawn core and of the plan to mend the
gain's spread and shape. R31, R32 and R34 belong to the gain-step and power-down modes, in the
third table. Unless a row says otherwise, "sign-off" is ``signoff run``
of signoff/lna.toml (extracted core) and signoff/lna_schematic.toml (schematic) on commit
6453c5b, and
"crossings" is ``make crossings`` on commit 6453c5b (doc/crossings.md, RF rows on
the extracted core, headroom on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 37

   * - #
     - severity
     - failing case
     - fix
     - shown by
   * - R22
     - high
     - ss, 1.14 V, 85 C with bcs passives missed S21 (7.70 dB) and nearly NF (5.94 dB)
     - lock copied (ss_hot takes bcs passives, ss_cold retired); M2 twice as wide at 5.0 mA for
       a lower current density, retuned coils (F18)
     - sign-off: S21 9.25 dB and NF 5.86 dB at ss_hot, s21_mismatch 8.91 dB (extracted)
   * - R23
     - high
     - M1 24 mV over VDSAT at ff, 1.14 V, 85 C with high rppd
     - lock copied (ff_hot); M1 at 3.0 mA, so R_D1's drop is 0.55 V at tt (F18)
     - m1_headroom in the sign-off run of lna_schematic at ff_hot, and the crossings' headroom
       columns (schematic): every crossing above 50 mV
   * - R24
     - high
     - the extracted core compressed below -20 dBm at every cold crossing
     - lower and flatter middle of the band, M2's VDSAT lower (F18)
     - sign-off: p1db -17.99 dBm at ff_cold_low, p1db_mismatch -18.13 dBm; crossings: p1db at
       every crossing on the extracted core
   * - R25
     - medium
     - flatness followed rppd and only tt was seen
     - sp.s21_ripple_db printed at every corner in the README's table and the datasheet, and at
       every crossing (aim 3 dB)
     - sign-off: 2.29 dB at tt (row open, F19), 2.37-2.91 dB at the other corners; crossings'
       ripple column
   * - R26
     - medium
     - fixed stage currents let gain fall with temperature
     - departure: the currents stay fixed by the mirror, because they buy little gain (M2 25 %
       higher gave +0.25 dB at ss_hot); the gain's floor was raised at its cause, M2's current
       density (F18, README)
     - crossings, cold and hot pairs: S21 at 3.1 GHz at ss, 1.14 V with bcs passives falls from
       11.65 dB at -40 C to 9.25 dB at 85 C, against 10.45 and 7.70 dB before
   * - R27
     - medium
     - the crossings ran on the schematic only
     - crossings/run.py runs sp, noise, psr, p1db and function on the extracted core and
       headroom on the schematic
     - doc/crossings.md; tests/test_crossings.py
   * - R28
     - low
     - the datasheet stated K >= 1 and abs(delta) <= 1
     - the datasheet and the README's table say K > 1 and abs(delta) < 1
     - doc/datasheet.md; tests/test_datasheet.py
   * - R29
     - low
     - six unit-test files each carried a runner
     - make unit runs python3 -m unittest discover -s tests
     - make unit in CI (145 tests)
   * - R30
     - low
     - poor output match with no row
     - S22 printed at every corner and crossing against an aim of -8 dB; M4 narrowed from 390 to
       156 um, which lowered S22 by about 0.5 dB (F18)
     - sign-off: S22 -6.4 dB at tt, -5.6 dB at ff_cold (aim not reached, signoff/pending)
   * - R33
     - high
     - a self-biased loop could start wrong with nothing to fail it
     - no loop was built: the bias is still the plain mirror from IBIAS (R26), so no start-up
       row was added
     - ip/lna_bias.sp; the function row powers the amplifier up at every corner (11.97 dB or
       more, sign-off)
   * - R35
     - medium
     - the CG replica copies a coil resistance in rppd
     - kept, resized to L_s's 6.55 nH (594 ohm); M1's current and R_D1's drop are printed at
       every crossing, and M1's margin holds at ff_hot
     - crossings' M1 current and R_D1 drop columns at the rppd bcs and wcs crossings;
       m1_headroom at ff_hot (sign-off)

Review of the modes
-------------------

The findings R31, R32, R34 and R38-R41, which belong to the gain-step and power-down modes.
Unless a row says otherwise, "CI" is the CI run of commit 654042f (``.ci/run`` in a clean clone
with an empty HOME): ``signoff run`` of signoff/lna.toml (extracted core), of
signoff/lna_schematic.toml (schematic) and of signoff/lna_core.toml, whose figures the README's
results table holds. ``make crossings`` was not run on the core with the modes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 37

   * - ID
     - Severity
     - Case
     - Fix, or reason for none
     - Run that shows it
   * - R31
     - high
     - a power-down current row cannot see a floating node
     - the pd bench enters power-down at 1 us from settled high gain (low gain from 0.5 us for
       GS = 1) and reads the supply current beyond the reference 5-6 us after EN falls; the
       pd_nodes row (schematic) holds the mirror's gate line, VG1, VB2, VB4, the copies' feed
       nodes, G2, G3, VGH, VGL, the step's replica line and XSW's gate within 50 mV of their
       rails, and ibias_room holds VDD - V(IBIAS) at 0.3 V or more
     - CI: pd_current 0.016 uA at tt, 1.47 uA at most (ff_hot); pd_nodes 0.035 mV at most
       (ff_hot); ibias_room 0.39 V at least (ss_hot). Faults check: mirror_feed_on_in_pd fails
       pd_current (53.8 uA at ff_hot) and vb4_clamp_left_out fails pd_nodes (237.5 mV at
       ff_cold_low)
   * - R32
     - high
     - the mode rows ran at no corner with the slowest RCs, and leakage binds at 1.26 V and 85 C
     - ff_hot takes cap_cmim wcs (the lock); gs_settle and wake run at ff_hot and judge against
       an ac run of the settled mode in the same deck; the mode benches are in
       crossings/lna_crossings.toml, so make crossings runs them, pd_current at ff, 1.26 V,
       85 C among them
     - CI: gs_settle 15.01 ns at ff_hot (the slowest of its four corners), wake_tone 0.05 dB at
       ff_hot. make crossings was not run with the modes, so pd_current at ff, 1.26 V, 85 C is
       not yet seen
   * - R34
     - medium
     - power-down with low gain, and waking into low gain, are never measured
     - pd runs with GS = 0 and GS = 1 and takes the larger; wake changes EN and GS together into
       each state and reads M1's current from the supply, where the dump carries DC in low gain
     - CI: pd_current_gs0 and _gs1 in the pd log (the larger is the figure, 0.016 uA at tt);
       wake_dev 0.0005 % at most and wake_tone 0.06 dB at most over both states and five corners
   * - R38
     - high
     - an active-high power-down pin does not fail safe
     - the pin is EN (1 = on); XMEN (0.15 x 10 um, gate on VDD) pulls an open pin, or a driver
       whose supply is off, to power-down; the pd bench opens the pin's switch at 1 us as its
       third case; the pull-down's current at EN = 1 is printed. The control port and its
       mixed-signal bench are not built (lna_ctrl in signoff/pending)
     - CI: pd_open 0.015 uA at tt, 1.46 uA at most (ff_hot); EN pull-down 1.45 uA (ss_hot) to
       3.75 uA (ff_cold)
   * - R39
     - high
     - the planted power-down fault cannot fail its row
     - two faults, each a patch on a copy: the mirror's feed XMNP with its gate on IBIAS, so it
       sinks about 50 uA through XMPU in power-down (block file and drawing, make -B core), and
       M4's copy clamp XMC4 left out (block file); the design was not changed to catch them
     - CI: mirror_feed_on_in_pd caught by pd_current, 51.5-53.8 uA at the five corners;
       vb4_clamp_left_out caught by pd_nodes, 126.8-237.5 mV
   * - R40
     - high
     - mode rows compared with other benches' results
     - each reference comes from the same deck: wake and gs_settle run ac analyses of each
       settled mode before their transients, wake reads its settled currents from a long
       transient of the same deck, and startup compares with a fast power-up in the same deck
     - benches/wake.sp, benches/gs_settle.sp, benches/startup.sp; CI rows wake_dev, wake_tone,
       gs_settle and startup_dev
   * - R41
     - medium
     - the start-up row fails a healthy core
     - startup_dev holds each stage current within 2 % of the same deck's fast power-up with EN
       at 1, and startup_i_m1, _m2 and _m3 hold them within 15 % of 3.0, 5.0 and 5.8 mA
     - CI: startup_dev below 0.001 % at every corner; M1 2.77-3.05 mA, M2 4.70-5.25 mA, follower
       5.30-6.26 mA over the five corners (extracted)

Review of the model's modes and the views
-----------------------------------------

The findings R36, R37 and R42, which belong to the schematic view, the noise over mismatch and
the model's modes, and the cases 4-1 and 4-2 found after them. Unless a row says otherwise, "CI" is the
CI run of commit 2d5561f (``.ci/run`` in a clean clone with an empty HOME): ``signoff run`` of
signoff/lna.toml (extracted core), of signoff/lna_schematic.toml (schematic) and of
signoff/lna_core.toml, then ``make compare`` and the Touchstone read-back, whose figures the
README's results table and the datasheet hold.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 25 37

   * - #
     - sev.
     - finding
     - fix, or reason for none
     - shown by
   * - R36
     - medium
     - the schematic view counts the wiring twice, and F21 names the wrong cause
     - every MOS of the block files takes pre_layout = 0, as the extraction writes them;
       layout/wireloads.py writes each net's capacitance to ground and its couplings of 0.5 fF
       or more from Magic's netlist into ip/lna_wires.sp, each scaled by cap_cpara (nets between
       blocks in lna_core, each block's own nets in that block), and the hand estimates are gone.
       F21 is corrected and F30 records the cause: pre_layout = 1 alone cost 3.9 dB of S21 at
       ff_hot, and the old estimates were too small rather than counted twice. The low-gain NF
       stays apart by the RF model's gate resistance per instance (F31)
     - CI: ``make compare`` prints the schematic within +0.06 to +0.25 dB of the extracted core in
       S21, +0.08 to +0.09 dB in NF and +0.05 to +0.08 dB in IP1dB at the five corners, with the
       include checked against the extraction; the schematic's s21 (9.32 dB), s21_mismatch
       (9.10 dB), nf (5.98 dB) and step_6g (10.39 dB) rows are met, and nf_lg (15.17 dB at
       ff_hot, extracted 14.97 dB) stays in signoff/pending
   * - R37
     - medium
     - the tightest row has no mismatch view, and the mode devices land on it
     - an own row, nf_mismatch: NF over 3.1-10.6 GHz over 16 mismatch samples at ss_hot, at most
       6 dB, on the extracted core
     - CI: nf_mismatch met, 5.83-5.92 dB over the 16 samples (5.92 dB at sample 4)
   * - R42
     - high
     - the model's mode timing and fits would need other benches' results, and could void the
       locked model row
     - the bench model is unchanged and fits high gain alone; the command bench model_modes makes
       its own transistor runs through $SIGNOFF_NETLIST at every locked corner (an ac sweep of S21
       in the three states, noise and compression in both gains, one transient of the wake and both GS edges
       under a 6 GHz tone), fits low gain and power-down, and stretches each crossfade so the
       model settles no sooner than the transistors; the model checks a state's keys when that
       state is first selected and stops on x or z at gs or en
     - CI: model_s21 0.00061 dB at most, as before; model_s21_lg 0.00097 dB at most;
       model_settle 0.267 ns or more at the five corners; unit tests of a missing mode key and of
       x on gs and en in tests/test_model_modes.py
   * - 4-1
     - medium
     - low-gain NF misses 15 dB at ss, 1.14 V, 85 C with typical or wcs passives; the model
       wakes into low gain too early
     - none; datasheet and pending state both
     - extracted runs outside CI (commit a14001a's message)
   * - 4-2
     - high
     - Metal5 of the VGL feed 0.21 um from C_L's plate broke M5.e; the kit's deck never reports
       M1.e-f or Mn.e-f
     - stack moved to 0.24 um (F33); make wide-space checks those rules
     - CI run of 7ab41f3: wide_space no violation, lna_core SIGNOFF PASS
