# Design failures

Each failure met while designing, with its cause and its fix. Figures are from ngspice on the
schematic (kit models, estimated wire loads), at the corner named.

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

## F14. The extracted core compresses early at ff_cold_low (open)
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
- Status: the p1db rows stay in signoff/pending with -21.0 dBm. The next step is a wider M2 at
  the same current (lower VDSAT), which loads D1 more and needs region A redrawn.

## F15. Two crossings miss once the headroom is relieved (open)
- Seen (`make crossings`, doc/crossings.md, schematic): at ss, 1.14 V, 85 C with low rppd (bcs)
  S21 falls to 7.72 dB and NF rises to 6.06 dB (7.70 and 5.94 dB on the extracted netlist, from
  a one-off `signoff sim` through a configuration that was not kept); at ff, 1.14 V, 85 C with high rppd (wcs) M1 keeps only 24-26 mV over VDSAT.
- Cause: the stage currents are fixed by the mirrors, so with the headroom mended (F8, F10) the
  gain follows gm x rppd again at the slow, hot corner with low rppd; at the fast, hot corner
  with high rppd, R_D1's drop (3.5 mA x 186 ohm) takes M1's margin.
- Status: listed in signoff/pending. Both want a load current that follows rppd (a bias
  reference through an rppd copy), so that the R_D drops hold while the gain does.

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
  (model S21 at 6 GHz 18.80 dB against 15.71 dB clean, tt). The L1 slip was not run again with
  the longer sweep.
