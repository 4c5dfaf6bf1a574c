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

## F8. The follower's gate bias hangs from VDD (open)
- Seen: G3 must sit at 1.09-1.13 V (1.12 V at tt) for S3 to hold M4's margin, 30-130 mV below
  VDD; the VB3 stack's 7.9 kohm feed then carries 3.3 uA at ss_cold, 11 uA at tt and 16 uA at
  ff_cold (operating points at each corner), so its upper diode (0.70-0.72 V) does not track
  VGS3 (0.75-0.83 V) as intended.
- Cause: M3's bulk at VSS and its 62 uA/um density make VGS3 about 0.77 V, and S3 needs about
  0.3 V for M4: together nearly the whole supply.
- Status: M4's margin is still >= 50 mV at the four locked corners (52 mV at ss_hot, function
  bench), so no row misses, though S3 is 0.28 V at ss_cold, under the headroom budget's 0.3 V;
  the supply sensitivity stays for the corner work (a wider M3 at a
  lower density, or a lower-VDSAT sink), to be weighed against D2's capacitance.

## F9. Benches that named devices broke when the devices were split
- Seen: the power bench read M1's current as exactly 0 (its window found no vector) and the
  p1db bench stopped with 'no such vector' once M1, M2 and M3 became several instances.
- Cause: both probed one device by name (@n...xm1..., @n...xm3...[ids]).
- Fix: M1's and M2's drain currents are read from their peaking coils (each drain's only DC
  path), M3's DC current from its sink M4, and p1db sums M3's eight instances. The function and
  p1db benches still probe devices by name (M1_01, M4, XMPR, XMR, M3_1-8); signoff renumbers
  the devices of an extracted netlist, so those probes must change when the core is drawn
  (listed in the layout row of signoff/pending).
