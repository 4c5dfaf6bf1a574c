# Design failures

Each failure met while designing, with its cause and its fix. Figures are from ngspice on the
schematic at the corner named: kit models with their pre-layout overlaps and estimated wire
loads up to F29, and from F30 on the extraction's pre_layout = 0 and wire loads.

## F1. The follower's gate could not sit at 0.9 V
- Seen: a first cut of the buffer (lna_sf) with G3 at 0.9 V left S3 at about 0.24 V, and M4
  0.02-0.03 V below VDSAT at ss, 85 C.
- Cause: M3's bulk is at VSS, so with its source lifted its VGS is about 0.66-0.7 V at its
  current; the plan's "G3 near 0.9 V" assumed a smaller VGS.
- Fix: VB3 from a diode stack (an M3-like device at M3's current density over an M4-like
  device); G3 sat near 1.04 V at tt for the first 3 mA follower (1.12 V for the final 5 mA one,
  see F8).

## F2. One multi-finger RF transistor carried 40 ohm of gate resistance
- Seen: the input stage as one 40-finger instance gave a stage noise figure of 5.8-6.7 dB
  against 3.6-4.2 dB drawn as 20 instances; in the whole amplifier, the gain stage's M2 as one
  12-finger instance added 0.43 to the noise factor at 10.6 GHz through its gate, bulk and well
  resistances alone (of 3.17 added in all, tt, per-device .noise contributions).
- Cause: the kit's RF model (rfmode=1) adds a fixed gate resistance (about 40 ohm) and substrate
  network to each instance, whatever its finger count.
- Fix: M1 as 20 instances of 2 fingers, M2 as 7 of 2, M3 as 8 of 5, near what a
  finger-by-finger extraction gives. The layout must keep this (many gate contacts).

## F3. The first whole amplifier missed S21 and NF at the top of the band
- Seen: the blocks joined as first cut (CG 2.0 mA, CS 2.5 mA, follower 3.0 mA) gave S21 of
  10.3 dB at 6 GHz but 6.0 dB at 10.6 GHz, and NF 6.2 dB at 10.6 GHz (tt).
- Cause: the D1 node carries about 130 fF (M1's drain overlap alone is 0.5 fF/um), so the
  common-gate stage falls 2.6 dB from 6 to 10.6 GHz; with less gain ahead of them, M2, M3 and
  M4 rose to 1.7 of the noise factor at 10.6 GHz. The plan's gm1 of 25-30 mS (about 200 um)
  doubles that drain capacitance.
- Fix: stagger tuning (the CG load peaks near 5-6 GHz, the gain stage's near 10 GHz), M1 at
  2.5 mA, M2 at 4.0 mA and the follower at 5.0 mA (power 14.5 mW at tt, within 20 mW), chosen
  by sweeps of the whole amplifier at tt, ss_hot and ff_cold. Result in the recorded sign-off
  run: S21 10.8-14.1 dB and NF at most 4.70 dB (tt). This departs from the statement of work's current budget (2.0, 2.5 and
  3.0 mA); the architecture allowed the follower up to 5 mA.

## F4. The power bench read currents 15 % low
- Seen: M1 at 1.70 mA in the power bench's 400-500 ns window against 2.0 mA at the
  operating point.
- Cause: the bias outputs' 50 kohm + 10 pF filters (with VG1's 10 pF bypass) settled in about
  3 us.
- Fix: 2 kohm + 5 pF filters (corner 16 MHz, still 46 dB of rejection at 3.1 GHz); the bias
  settles within 0.3 us, and the benches wait 450-500 ns.

## F5. The replica ran M1 5 % low
- Seen: M1 at 2.38 mA against 20 x 125 uA.
- Cause: the diode-connected replica sat at VDS = VGS (0.6 V), M1 at about 0.45 V.
- Fix: a 1.27 kohm rppd between the replica's gate and drain drops 0.16 V, so the replica's
  drain sits near M1's VDS; M1 at 2.48 mA (tt).

## F6. The noise figure at ss_hot sat at the limit
- Seen: NF 6.04 dB at 3.1 GHz, ss_hot (limit 6 dB), with L_D1 = 5.85 nH.
- Cause: at 3.1 GHz the common-gate load's gain is lowest relative to R_D1's noise, and hot
  devices and low rppd (bcs) both raise it.
- Fix: L_D1 = 7.2 nH lifts the CG gain at the low band edge; NF 5.89 dB at ss_hot (now at
  10.6 GHz), 5.91 dB in the recorded sign-off run after F7's changes. The margin is small; it
  is the first thing the corner work must widen.

## F7. The follower's sink sat at the edge of saturation at ss_hot
- Seen: with the follower at 5 mA, M4's VDS - VDSAT was -0.6 mV at ss_hot and 45 mV at
  ss_cold (function bench; budget 50 mV).
- Cause: M3 at 62 uA/um needs about 0.77 V of VGS, so S3 (M4's drain) fell to about 0.3 V, and
  M4 at l = 0.5 um needs about 0.25 V of VDSAT when hot and slow.
- Fix: M4 and its copy at l = 0.3 um (lower VDSAT, same width, so no more drain capacitance at
  S3) and the VB3 stack's lower diode at 2 um (lifts S3); margins 52 mV at ss_hot, 76 mV at
  ss_cold, 123 mV at tt.

## F8. The follower's gate bias hung from VDD
- Seen: G3 must sit at 1.09-1.13 V (1.12 V at tt) for S3 to hold M4's margin, 30-130 mV below
  VDD; the VB3 stack's 7.9 kohm feed then carries 3.3 uA at ss_cold, 11 uA at tt and 16 uA at
  ff_cold (operating points at each corner), so its upper diode (0.70-0.72 V) does not track
  VGS3 (0.75-0.83 V) as intended.
- Cause: M3's bulk at VSS and its 62 uA/um density make VGS3 about 0.77 V, and S3 needs about
  0.3 V for M4: together nearly the whole supply.
- Fix: the diode stack and its feed are gone; R_b3 now runs from VDDB to G3, so M3 sits at
  VDS = VGS and M4 takes all the headroom left (see F10 for the rest of the mend).

## F9. Benches that named devices broke when the devices were split
- Seen: the power bench read M1's current as exactly 0 (its window found no vector) and the
  p1db bench stopped with 'no such vector' once M1, M2 and M3 became several instances.
- Cause: both probed one device by name (@n...xm1..., @n...xm3...[ids]).
- Fix: M1's and M2's drain currents are read from their peaking coils (each drain's only DC
  path). The benches of `signoff/lna.toml` now read node voltages, coil currents and the supply
  current only, because an extracted netlist renumbers its devices; the device probes moved to
  the headroom bench, which only `signoff/lna_schematic.toml` runs.

## F10. The first corner mends moved the binding row from one corner to another
All on the schematic, `signoff sim signoff/lna_schematic.toml BENCH --corner CORNER`.
- Attempt 1, a flatter common-gate load (L_D1 7.2 nH down to 5.5, 4.5 and 3.5 nH): the ripple
  at tt fell from 3.5 dB to 2.1 dB, but NF at 3.1 GHz rose at ss_hot (6.22, 6.34, 6.56 dB).
  Cause: R_D1's noise reaches the input as R/|R + jwL|^2 against the signal, so the coil also
  shields its resistor at the low band edge.
- Attempt 2, more follower current (6.5 mA) alone: S21 at ss_hot fell to 7.04 dB. Cause: M4 went
  into triode, with G3 hanging from VDD (F8) and 83 mV lost in R_F2.
- Attempt 3, M1 at 3.5 mA with R_D1 cut to 163 ohm for bandwidth: S21 9.05 dB and NF 5.76 dB at
  ss_hot, but IP1dB fell to -20.40 dBm at ff_cold_low (6 GHz gain up 1.6 dB), and M1 kept only
  44 mV over VDSAT at ss_hot once R_D1 was raised again for noise.
- Fix: G3 from VDDB (F8); R_F1 4.0 ohm and R_F2 5.0 ohm, which give 50 mV back to the stages
  at 1.14 V; M4 at 390 um for a lower VDSAT; the follower at 6.5 mA; M1 at 3.5 mA with
  R_D1 171 ohm; then a coordinate search over L1, L_s, L_D1, L_D2, R_D2 and C_in on the
  schematic at tt, ss_hot and ff_cold_low, each step checked by the sp and noise benches and an
  operating point. Schematic result (`signoff run signoff/lna_schematic.toml` on commit 955f5b9): S21 8.85 dB and
  NF 5.75 dB at ss_hot, IP1dB -19.41 dBm at ff_cold_low, every stage device 66 mV or more over
  VDSAT. The aims of 9 dB, 5.5 dB and -19 dBm were missed by 0.15 dB, 0.25 dB and 0.41 dB.

## F11. A sweep of L_s without the replica showed headroom that was not there
- Seen: a search that lengthened L_s to 5.8 nH reported M1 with 130 mV over VDSAT at ss_hot.
- Cause: the replica's source resistor copies 20 (R_s + R_Ls), and R_Ls is L_s's DC resistance.
  Left at the value for 3.83 nH, it set VG1 low and M1's current fell, which freed headroom.
- Fix: XRR follows L_s (537 ohm for 5.8 nH); M1 then had 44 mV at ss_hot, and R_D1 came down to
  171 ohm (90 mV).

## F12. The first drawing cost 4 dB of S21 at ss_hot
- Seen: the first extracted core gave S21 4.80 dB at 10.6 GHz at ss_hot, against 8.85 dB on the
  schematic; the gain stage lost 3.3 dB at 10.6 GHz.
- Cause: wide Metal3 runs and 8 um via stacks from the stages to the coil pads: D2 carried
  53.8 fF, D1 55.6 fF (14.5 fF of it to SRC1), S3 117 fF, against the 10-15 fF estimated.
- Fix: the chain redrawn along the bottom edge next to its coil pads, RF nets on narrow
  TopMetal1 and Metal3 links, small via stacks, M3 stacked over M4: D2 15.8 fF, D1 24.5 fF,
  S3 73.8 fF. The extracted S21 at ss_hot rose to 9.2 dB (9.08 dB in the CI run of commit
  6e6141d, after F14's search).

## F13. Extracted wire loads do not belong in the schematic
- Seen: the block files with the extracted per-net capacitances as wire loads gave S21 5.28 dB
  at ss_hot against 9.23 dB for the extracted core itself; writing the RF devices one instance a
  finger, as the extraction does, made it worse (3.42 dB).
- Cause: a schematic instance runs the kit's model with pre_layout=1, which already adds longer
  overlaps and a finger fringe capacitance per instance (lov, cfrw) for the wiring it expects;
  the extraction writes pre_layout=0 with the real wiring. The extracted loads counted the same
  metal twice.
- Fix: the block files keep their first wire-load estimates (10-15 fF on the RF nodes). With
  them the schematic's lowest S21 reads below the extracted core's at every corner (8.72
  against 9.08 dB at ss_hot in the CI run of commit 6e6141d), so the schematic column stays
  the cautious one for gain. Its compression point does not: -19.39 dBm against -21.25 dBm at
  ff_cold_low (F14).
- Superseded by F30: the block files now take pre_layout=0, as the extraction does, so the
  extracted loads are counted once and replace the estimates.

## F14. The extracted core compresses early at ff_cold_low (mended, F18)
All on the extracted core, `signoff sim signoff/lna.toml p1db --corner ff_cold_low`.
- Seen: IP1dB -21.19 dBm with 17.4 dB of gain at 6 GHz, against -19.41 dBm on the schematic;
  the extracted core has about 1.5 dB more gain at 6 GHz than the schematic.
- Attempt 1, the follower at 7.7 mA (XMP4 at 60 uA): -21.00 dBm, 0.2 dB better, so the follower
  does not set the point. Not kept (1.4 mW).
- Attempt 2, M2 at 5.4 mA (XM2R 0.57 um): -21.56 dBm with R_D2 at 64 ohm, -21.14 to -21.49 dBm
  with R_D2 kept and L_D2 cut to 1.7-1.9 nH to hold the gain. Not kept.
- Attempt 3, less peaking at D2 (L_D2 1.7 nH): -20.63 dBm, but S21 at ss_hot fell from 9.16 to
  8.65 dB and the output point fell to -5.4 dBm. A search of L1, L_s, L_D1, L_D2, R_D1 and R_D2
  on the extracted core found no point that lowered the 6 GHz gain at ff_cold_low without
  lowering S21 at ss_hot (at 3.1 GHz) by about as much.
- Cause: at 1.14 V, D2 sits about 0.4 V above M2's VDSAT, so M2 reaches triode on the low
  swing and the output compresses near -4.5 dBm, whatever the follower's current.
- Status: mended by the wider M2 and the lower mid-band gain of F18 (IP1dB -17.96 dBm at
  ff_cold_low on the extracted core).

## F15. Two crossings miss once the headroom is relieved (mended, F18)
- Seen (`make crossings`, doc/crossings.md, schematic): at ss, 1.14 V, 85 C with low rppd (bcs)
  S21 falls to 7.72 dB and NF rises to 6.06 dB (7.70 and 5.94 dB on the extracted netlist, from
  a one-off `signoff sim` through a configuration that was not kept); at ff, 1.14 V, 85 C with high rppd (wcs) M1 keeps only 24-26 mV over VDSAT.
- Cause: the stage currents are fixed by the mirrors, so with the headroom mended (F8, F10) the
  gain follows gm x rppd again at the slow, hot corner with low rppd; at the fast, hot corner
  with high rppd, R_D1's drop (3.5 mA x 186 ohm) takes M1's margin.
- Status: we first took both to want a load current that follows rppd. The runs of F18 showed
  that the currents buy little gain, so the mend went to M2's current density and M1's current
  instead. doc/crossings.md holds the crossings of commit 6453c5b, where both cases are met.

## F16. The compression sweep's reference drive was already compressed
- Seen: while the model bench was built, its compression deck at tt (extracted core) gave a
  transient gain of 15.674 dB at -34 dBm and 15.705 dB at -44 dBm, against 15.713 dB from the
  AC S21 of the same deck.
- Cause: the p1db bench took -34 dBm as its small-signal reference, where the core is about
  0.03 dB into compression, so every IP1dB read about 0.13 dB high (-19.65 against -19.78 dBm at
  tt).
- Fix: benches/p1db.sp starts at -44 dBm, as the model bench does. The p1db bench at tt then
  gave -19.78 dBm (`signoff sim signoff/lna.toml p1db --corner tt`). The p1db rows, already
  pending (F14), read that much lower.

## F17. The model bench stopped on a circuit with much less gain
- Seen: with L1 typed 4.3 nH for 0.43 nH in a copy, the s21 row failed as it should, but the
  model bench exited with "no 1 dB compression up to -15.0 dBm" before its fit, so the slip
  could not be shown on the model's figures.
- Cause: the transistors' compression sweep ended at -15 dBm, just past the compression points
  of the design as built.
- Fix: two more drives, -12 and -8 dBm, in benches/model_fit.sp. The planted fault that moves
  the model is L_D2 typed 21 nH for 2.1 nH (tests/faults/ld2_typo.patch), which the bench fits
  (model S21 at 6 GHz 18.80 dB against 15.71 dB clean, tt). Since F22 the patch plants 0.16 nH
  for 1.6 nH, and the model was not fitted to that slip. The L1 slip was not run again with
  the longer sweep.

## F18. The gain followed M2's current density over temperature and rppd
All on the extracted core with the inductor models. "Scratch" marks ngspice runs of the sp and
noise decks on edited copies of the extracted netlist of the circuit before the mend, that of
commit 4fe2153 under the new lock (M2's instances repeated, resistor lengths, feed widths and
coil values changed in the copy), which were not kept. The runs named "first cut" were made on
the mend before F20's filter change, a commit that was not kept; c01599d holds the mend with
that change.
- Seen (`signoff sim signoff/lna.toml sp noise p1db`, five corners, the circuit of commit 4fe2153 under the new lock): at ss_hot
  (ss, 1.14 V, 85 C, rppd and cap_cmim bcs) S21 7.70 dB at 3.1 GHz and NF 5.94 dB; IP1dB
  -21.45 dBm at ff_cold_low with 17.4 dB at 6 GHz; ripple 4.63 dB at tt.
- Attempt 1, currents that track (scratch, ss_hot): M2 25 % higher gave +0.25 dB at 3.1 GHz,
  M1 10 % higher 0.0 dB, the follower 25 % lower -0.25 dB. A bias that tracks rppd or
  temperature would have had to move the currents far beyond the replica's rppd slope to hold
  the gain, so no loop was built.
- Cause: M2 ran 4.1 mA in 28 um (146 uA/um, VDSAT 0.34 V), deep in velocity saturation, where
  its current buys little gm and its gm falls with temperature.
- Attempt 2, M2 twice as wide at the same 4 mA (scratch): S21 at ss_hot rose from 7.70 to
  9.58 dB and NF fell from 5.94 to 5.38 dB, but D1 carried twice M2's gate capacitance and the
  common-gate stage lost about 4 dB at 10.6 GHz, so L_D1 had to come down.
- Attempt 3, the wide M2 with retuned coils and R_D1 8 % longer, M1 at 3.3 mA (scratch): ripple
  2.71 dB at tt and IP1dB -17.75 dBm at ff_cold_low, but M1 kept only 27 mV over VDSAT at ff_hot
  (operating point of the extracted copy).
- A shunt feedback of 1 kohm and 2 pF from D2 to G2 (scratch) cost 3-4 dB of S21 for 0.38 dB
  less ripple at tt, and was dropped.
- Fix (first cut, and commit c01599d): M2 56 um (7 units of 2 x 4 um) at 5.0 mA, 89 uA/um with VDSAT 0.28 V;
  M1 at 3.0 mA, because R_D1 (184 ohm) sets the noise at 3.1 GHz and is better kept; R_D2 73
  ohm; L_s 6.55 nH, L_D1 3.4 nH, L_D2 1.6 nH; M4 narrowed to 156 um, because its drain
  capacitance loads RFOUT (at 60 % of its width, +0.3 dB of S21 and S22 0.5 dB lower,
  scratch); the follower at 5.8 mA with M3 at 96 um. The currents stay fixed by the mirror.
- Result (first cut, `signoff sim signoff/lna.toml sp noise` at the five corners and
  `p1db --corner ff_cold_low`): S21 lowest 9.30 dB (ss_hot) to 13.20 dB (ff_cold), NF worst
  5.85 dB (ss_hot), IP1dB -17.96 dBm at ff_cold_low, ripple 2.30 dB at tt. On the schematic
  (headroom and power benches) M1 keeps 106 mV over VDSAT at ff_hot and the core takes
  17.07 mW at tt.

## F19. The gain still peaks near 6 GHz at tt (open)
- Seen: S21 ripple 2.30 dB at tt on the extracted core against the project's 2 dB row, and 2.4
  to 2.9 dB at the other locked corners (F18's first cut).
- Cause: the common-gate stage's gain falls about 5.5 dB across the band, because D1 carries
  M1's drain and M2's gate, while the gain stage's rises about 5.3 dB on its L_D2 peaking. Their
  product peaks in the middle.
- Attempt 1 (F10, F14): less peaking at D2 lowered the middle and cost S21 at the slow, hot
  corner by about as much.
- Attempt 2, a search that weighted the ripple (scratch, F18): 1.80 dB at tt, but S21 8.12 dB at
  its worst corner and NF 6.05 dB, which fail the locked rows.
- Attempt 3, the four coils alone on the drawn core (scratch runs on copies of the extracted
  netlist of F18's first cut, L1, L_s, L_D1 and L_D2 in small steps): 2.21 dB at best, with S21
  0.07 dB lower and S11 0.4 dB higher; not kept.
- Attempt 4, R_D1, R_D2, the four coils and the three stage currents together (scratch, the
  same netlist, with S21 held at 9.0 dB or more and NF at 5.85 dB or less at tt, ss_hot,
  ff_hot, ff_cold_low and the crossings ss, 1.14 V, 85 C with cap_cmim wcs): 2.02 dB at best
  (R_D2 7.5 % shorter, L1 0.33 nH, L_s 6.35 nH, the follower 5 % higher), still above 2 dB, so
  the drawn values were kept.
- Status: pending at 2.29 dB (sign-off run of commit 6453c5b, after
  F20's filter change). A flatter response needs less capacitance at D1, which a smaller
  M2 buys only by giving back the gain at the hot, slow corner.

## F20. The wider M2 let the supply through near 750 MHz
- Seen (`make crossings` on F18's first cut, extracted): supply-to-output gain -12.2 dB at
  750 MHz at ff, 1.26 V, -40 C with rppd and cap_cmim wcs, and -13.3 dB at ff_cold, against
  -12 dB. The drawing before F18 gave -17.7 dB at ff_cold.
- Cause: VDDF's ripple reaches D2 both straight through R_D2 and through D1, C_c1 and M2. The
  two arrive in opposite phase, so the wider M2's higher gain below 1 GHz left more of their
  difference at D2, and R_F1 (4 ohm) with C_F1 filtered only from 680 MHz up.
- Fix (commit c01599d): R_F1 at 6.6 ohm, five 33 ohm sections, with the corner at 410 MHz. It
  takes about 20 mV more of M1's headroom at 1.14 V. In the sign-off runs of commit 6453c5b
  the figure is -16.44 dB at ff_cold on the extracted core, and M1 keeps 88 mV over VDSAT at
  ff_hot on the schematic.

## F21. The schematic reads the wide M2 far below the drawing (mended, F30)
- Seen (`signoff run signoff/lna_schematic.toml`, commit 6453c5b): on the block files S21 is
  7.51 dB at ff_hot (at 10.6 GHz) and 7.84 dB at ss_hot, 7.65 dB over the 16 mismatch samples
  at ss_hot, and NF 6.03 dB at ss_hot. The extracted core of the same circuit reads 9.25 dB or
  more and 5.86 dB (`signoff run signoff/lna.toml`, commit 6453c5b). At tt the common-gate stage gives 4.4 dB at 10.6 GHz on the schematic
  against 6.2 dB extracted.
- Cause as first written, and wrong: the kit's pre_layout=1 and the block files' wire-load
  estimates counted the wiring twice, most at D1 with the wide M2. The estimates were no
  double count. They were too small, and pre_layout=1 alone made the gap (F30).
- Cause: every MOS of the block files ran at the kit's default pre_layout=1, whose longer gate
  overlap and finger fringe cost 3.9 dB of S21 at ff_hot at 10.6 GHz. M2 alone costs 2.4 dB,
  as its larger input capacitance at G2 sits on D1 through C_c1 (the common-gate stage's own
  gain fell 1.8 dB). The extraction writes pre_layout=0.
- Attempt 1, L_D2 2.0 nH (scratch runs of the schematic's sp and noise decks): 8.12 dB at ff_hot,
  NF 5.98 dB at ss_hot, with no margin for mismatch.
- Attempt 2, the four coils searched on the schematic and the extracted core together (scratch):
  the schematic reaches 8.37 dB at L_D2 2.2 nH, but the extracted core then has 16.7 dB at
  6 GHz at ff_cold_low, about 1.8 dB more than now, and 3.2 dB of ripple at tt. Its compression
  was not simulated; at the output-limited point of F14 that gain would put IP1dB near
  -19.7 dBm.
- Attempt 3, the block files' wire-load estimates on D1, D1T, G2, D2 and D2T left out (35 fF,
  scratch): 8.35 dB at ff_hot and NF 5.97 dB at ss_hot. We kept the estimates, because they
  are the schematic's cautious view of the wiring, not a figure to be fitted.
- Status: mended in the schematic view (F30), whose S21, S21 over mismatch, NF and gain-step
  rows are met. Its low-gain NF stays open (F31). The coils were never changed for it.

## F22. The planted L_D2 slip stopped failing its row
- Seen (faults check of `signoff run signoff/lna.toml` on the first cut of the mend with the
  slip moved to 16 nH, a commit that was not kept): with L_D2 typed 16 nH
  for 1.6 nH the s21 row still held, 9.12 dB at ss_hot at 10.6 GHz, so the fault was not
  caught.
- Cause: with the smaller L_D2 and R_D2, a coil ten times too large makes a large peak below
  the band's middle (11.6 dB of ripple) but leaves enough load at 10.6 GHz for the lowest S21.
- Fix: the planted slip is a decimal one, 0.16 nH for 1.6 nH, which takes the peaking away
  (S21 3.83 dB at ss_hot in the faults check of `signoff run signoff/lna.toml` on commit
  6453c5b).

## F23. A drain switch in XMNP's branch moved every stage current
- Seen (schematic, tt, scratch power-down decks on the first cut of the power-down): with an
  NMOS switch in series with XMNP's drain, XMNP lost 0.21 V of VDS and the mirror about 2.4 % of
  its current, so M1 fell from 2.967 to 2.898 mA and every copy with it.
- Cause: XMNP (l = 2 um) sets the PMOS mirror's 50 uA, and its own VDS was all the switch could
  take it from.
- Fix: XMNP is switched at its gate. A pass gate (XMSN, XMSP) takes its gate NGP from IBIAS when
  EN is 1, and XMCP clamps NGP to VSS in power-down. The mirror is back at 50.23 uA and M1 at
  2.967 mA, as before the power-down.

## F24. Where the gain step sits
All on the sp, noise and p1db benches in scratch copies with GS = 1; schematic unless noted.
- A switched shunt at D1 (extracted core, tt): 20 fF at D1 alone cost 0.8 dB of S21 at 10.6 GHz
  (11.44 to 10.65 dB), and a 20-60 ohm shunt to AC ground made a step that ran from +2.2 dB
  (3.1 GHz) to -4.4 dB (10.6 GHz) about its 6 GHz value. The common-gate stage falls about
  5.5 dB across the band in high gain and is flat with the shunt. A series RC shunt resonated
  with L_D1 near 3 GHz. Not kept: it costs the high-gain margin and step_flat both.
- A step after D1 (extracted core, ff_hot, p1db drives): D1 itself is only about 0.3 dB
  compressed at -10 dBm, but G2 would swing about 0.27 V pk there, far beyond M2's overdrive, so
  the step has to act at D1 or ahead of it. Kept: current steering in the common-gate stage,
  which keeps the input resistance and so the T-match.
- Five always-on units with a 15-unit dump on VDDF (ss_hot): high gain lost 0.19 dB of S21 and
  gained 0.09 dB of NF, mostly from the dump's junctions at SRC1. Low-gain NF was 17.4 dB for a
  12.1 dB step. An 8-unit dump gave 14.95 dB of NF but only a 9.6 dB step.
- The dump units switched straight off VDDF left D1 about 0.44 V higher in low gain, and C_c1
  with R_b2 kicked G2 by about 0.4 V (a 16-20 ns decay). Fix: R_D1 hangs from VDDL, which VDDF
  feeds through the 800 um switch XSW in high gain and through R_X in low gain, where the dump's
  current makes the drop R_D1 no longer makes. D1 keeps its level within 1-4 mV (tt, ff_hot).
- Gate lines driven through 4-8 um transmission gates, with XSW switched straight from the
  logic: the low-to-high edge took 52 ns at tt (-0.38 dB at 65 ns), the gates' resistance
  bounding the 10 pF of VGH, and D1 bumped 0.27 V. Fix: wide gates, and XSW's gate pulled down
  by an NMOS on VGH, so VDDL returns only with M1's current.
- A two-unit line replica (300 uA) settled in 27 ns at tt, -0.30 dB at 50 ns. Kept: four units
  at 600 uA.
- A small VDDL bypass (0.2-0.5 pF) to tilt the step tilted it the wrong way (12.4 dB at
  3.1 GHz) and raised the low-gain NF to 16.5 dB. Kept: 5.05 pF with R_T 16.5 ohm in series.

## F25. The trapezoidal rule stalled at a GS edge
- Seen: the pd and pd_nodes benches stopped with 'timestep too small' at node VGL at the GS
  edge (schematic, tt) once the gain step was in the core.
- Cause: the line clamps and transmission gates switch 10 pF lines in a few hundred ps while
  the deck steps at up to 10 ns, and the trapezoidal rule rings on the stiff node.
- Fix: the mode transients (pd, pd_nodes, wake, startup, gs_settle) integrate with gear.
- Seen again on the extracted core: pd stopped with 'timestep too small' about 30 ns after EN
  fell at ff_hot (node RFOUT, 10 ns steps), and in the open-EN run at ff_cold (node IBIAS, 15 ns
  after the switch opened, 5 ns steps). Cause of the second: the open pin fell through the EN
  buffer's threshold on the pull-down's 2-4 uA with only gate capacitance on it, and the steps
  stalled there; itl4 = 100, gmin and vntol did not move it. A 100 fF pad on EN mended the
  extracted core, but the schematic then stalled the same way at ff_hot (node NG1I, 142 ns after
  the switch opened) and ff_cold_low (IBIAS, 24 ns) in the CI run of commit 5099ab5. Fix: pd and
  pd_nodes step at 5 ns at most, and EN carries a 1 pF pad capacitance, the bond pad and its
  ESD, which a real open pin keeps. Then pd ran at all five corners on both netlists, and
  pd_nodes on the schematic (signoff sim; reltol = 1e-4 or trtol = 1 also ran, at the cost of
  smaller steps everywhere).

## F26. The low-gain noise figure missed 15 dB at the hot corners
- Seen (extracted, signoff sim of noise_lg): with 17 dump units NF in low gain reached 15.05 dB
  at ss_hot and 15.23 dB at ff_hot, both at 10.6 GHz, against 15 dB.
- Cause: the dump takes the signal current that the step removes, and every dump unit's
  junction at SRC1 adds to the input's loss at the top of the band, so NF and the step trade.
- Attempts, all on the extracted core at ff_hot: R_X 137 ohm (l = 2.1 um) in place of 131 ohm
  gave 15.00 dB; 16 dump units gave 14.97 dB (ss_hot 14.83 dB) with a 10.43 dB step (ss_hot
  10.54 dB). Kept: 16 units with R_X at 131 ohm. The margin is thin at both ends: about 0.03 dB
  of NF and 0.4 dB of step.

## F27. The sign-off run outgrew CI
- Seen: with the mode benches, `signoff run signoff/lna.toml` took 4570 s in CI for its spec
  check alone. Under eight runs at once the extracted core took about 880 s for a p1db sweep and
  670 s for the function bench.
- Cause: Magic writes every finger as its own MOS card, 638 of them, where the block files
  have 166 devices, and each card is a full evaluation of the kit's PSP model at each time
  point.
- Attempts: KLU in the transient decks took about 40 % off, but ngspice's noise analysis does
  not run on it, and in the model bench it left a singular-matrix warning at a dump unit's node
  on the schematic, so it was dropped. Merging fingers by adding w and ng (with their junction
  areas and perimeters) ran fast but was another device: the kit's model gave 20 merged
  fingers about 27 % less gate capacitance, and NF at ss_hot read 7.21 dB for 5.88 dB.
- Fix: `layout/cpara.py` merges parallel fingers into one card with m, taking their mean
  junction areas and perimeters. On the extracted core at tt function (13.5847 against
  13.5845 dB), p1db (-16.836 against -16.837 dBm), NF and the mode figures came out as before,
  about nine times faster. The p1db sweep also drops three drives below -24 dBm and two above
  -14 dBm (17 drives, still to +5 dBm), and the function bench's power-up steps at up to 100 ps.

## F28. Two drawings at once broke one of them
- Seen: in the CI run of commit ec246fa the faults check of signoff/lna.toml stopped on
  mirror_feed_on_in_pd, whose `make -B core` failed in KLayout with FileNotFoundError on
  /tmp/ntap1_code_pre.py; the run of 9bf3ec2 before it had passed.
- Cause: the kit's PCell library writes each preprocessed module to TMPDIR under a fixed name and
  deletes it after loading, so KLayout runs at once (the two faults' drawings, and the core's
  mirror fault, now that the configurations run side by side) race on the same file.
- Fix: each drawing (`make gds`, `make png`) gets a TMPDIR of its own from mktemp, and each
  configuration in `make signoff` runs with its own TMPDIR.

## F29. The power-down node row read as a unit slip
- Seen: in the CI run of commit 9c7aa58 signoff refused pd_nodes on the schematic, 0.035 mV at
  ff_hot against 50 mV, as "not printed in mV", and so the faults check found that
  vb4_clamp_left_out could catch nothing.
- Cause: the figure is right: a clamped line sits tens of uV from its rail, far below what the
  unit check expects of a 50 mV bound.
- Fix: the pd_nodes bench in signoff/lna_schematic.toml lists pd_nodes_mv in as_printed. In the
  CI run of 654042f the row reads 0.035 mV at most, and the fault fails it with 126.8-237.5 mV.

## F30. The schematic view at the extraction's pre_layout and wiring
- Seen (scratch copies of the sp deck of `signoff sim signoff/lna_schematic.toml sp --corner
  ff_hot` on commit f098a76, lowest S21 at 10.6 GHz): 9.81 dB with every MOS at pre_layout=0
  and the wire loads of the extraction, against 9.56 dB on the extracted core. With every MOS
  back at pre_layout=1 it reads 5.89 dB. Back on M2 alone 7.37 dB, on M1 and the dump alone
  9.07 dB, on M3 and M4 alone 8.91 dB. Without any wire load 12.57 dB, and with the old
  estimates in place of the extracted loads 11.42 dB.
- Cause: the drawn wiring costs 2.75 dB there and the estimates only 1.15 dB. They missed the
  10.7 fF between D1 and SRC1, and put 20 fF on SRC1 where the drawing has 34 fF. The 3.9 dB
  of pre_layout=1 hid that.
- Fix: the block files' MOS carry pre_layout=0. `layout/wireloads.py` writes every net's
  capacitance to ground and its couplings of 0.5 fF or more into ip/lna_wires.sp, from Magic's
  netlist (`make wires`), each capacitor scaled by cap_cpara as in the extracted core. Nets
  between blocks carry theirs in lna_core and each block's own nets in that block. A coupling
  between two blocks' own nets goes to ground on both sides, and a floating net is taken out
  exactly by the star-mesh transform. `make compare` checks the include against the
  extraction and prints the schematic beside the extracted core.
- Result (signoff sim of sp, noise and p1db on both configurations at the five corners, commit
  f098a76): the schematic is 0.06-0.25 dB above the extracted core in S21, 0.08-0.09 dB above
  it in NF and 0.05-0.08 dB above it in IP1dB. The junction areas of every RF device agree with
  the extraction within 2 %. Only the bias mirror's PMOS differ, drawn one finger a device
  (about 1.8 times the block files' drain and source area), and they sit on DC nets behind
  5 pF filters, so they were not taken.

## F31. The schematic's low-gain noise figure reads the RF model's gate resistance (open)
- Seen (signoff sim of noise_lg on the schematic, commit f098a76): NF in low gain 15.02 dB at
  ss_hot and 15.17 dB at ff_hot, both at 10.6 GHz, against 15 dB. The extracted core reads
  14.83 and 14.97 dB.
- Cause: the kit's RF model puts a fixed gate resistance on each instance (F2). The block files
  write M1 and the dump as 2-finger units, while Magic writes each finger as its own device and
  so halves that resistance. With the 2-finger units written finger by finger with their drawn
  junctions (scratch copy of the ff_hot deck), the schematic reads 14.99 dB against 14.97 dB
  extracted. The high-gain NF at 10.6 GHz moves the same way, 5.27 to 5.13 dB against 5.10 dB.
- Status: the block files keep the units as drawn. Which of the two netlists the silicon
  follows is not settled here, and the extracted core's 0.03 dB of margin at ff_hot rests on
  the extraction's reading.

## F32. The model's low-gain fit held a slow pole
- Seen (`signoff sim signoff/lna.toml model_modes` at ss_hot, ff_cold and ff_cold_low, on the
  first cut of the bench): the 8-pole vector fit of low-gain S21 met its 0.1 dB bound but held
  a real pole near 16 MHz with a tiny residue. Every run of the model then waited about 150 ns
  for that pole to settle, about 30 s more a corner.
- Cause: the fit band starts at 1 GHz, so nothing there pins a pole far below it, and the
  bench's wait follows the slowest pole of any state in the file.
- Fix: each state takes the fewest of 8, 10 or 12 poles that meet 0.1 dB and decay by e^-15
  within 20 ns (4000 samples); low gain takes 10 at tt. A state with no such fit fails the bench.

## F33. Metal5 of the VGL feed too close to C_L's bottom plate
- Seen: outside the sign-off command, commit 7a3b363's drawing broke M5.e at (186, 94.705):
  the VGL feed's via stack between C_L and C_T held its Metal5, 4 um wide, 0.21 um from C_L's
  bottom plate, which reaches 0.6 um past the MIM. Beside a line wider than 0.39 um, 0.24 um
  is needed. signoff's DRC, the kit's KLayout deck, had passed it.
- Cause: the stack sat at the plain minimum space (M5.b, 0.21 um), which holds only beside
  narrower lines. The deck writes M1.e-f and Mn.e-f as a metal's separation from its own wide
  part, and KLayout 0.30.8 finds no pair in that form, so those rules are never reported.
- Fix: the stack starts 0.84 um above C_L, its Metal5 0.24 um from the plate, with the same
  vias. `make wide-space` (`layout/wide_space.py`, in `make test`) checks M1.e-f and Mn.e-f on
  the drawn core by edge spacing; it reports this pair on the old drawing and none on the new.
