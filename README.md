# watchband-lna

A 3.1-10.6 GHz ultra-wideband low-noise amplifier on IHP SG13G2, a hard block in front of an
ultra-wideband receiver whose digital baseband shares the die. One 1.2 V supply; sg13_lv MOS,
rppd and cap_cmim only; four lumped Q = 10 inductors outside the drawn core. The input is a
common-gate stage with a T-match (series line L1, shunt L_s + R_s), which frees the input
transistor's gm from 20 mS while the input still matches 50 ohm. A common-source gain stage with
a shunt-peaked load follows, then a source-follower buffer into 50 ohm, a mirror bias from a
100 uA reference, and RC filters on the stages' supplies against the baseband's supply noise.

```
                 VDD ─R_F1─┬─ VDDF (gain stages)        VDD ─R_F2─┬─ VDDB (follower drain)
                           C_F1                                   C_F2       │
   VDDF ─XSW (high gain)/R_X─ VDDL                                           │
                 VDDL─R_D1─[L_D1]─┐      VDDF─R_D2─[L_D2]─┐          VDDB    M3 (SF)
                                  D1 ─C_c1─┬─ G2          D2 ─C_c2─┬─ G3 ───┤
RFIN ─C_in─ IN_A ─[L1]─ SRC1 ─┬ M1 A (VG1) R_b2            M2 (CS) R_b3      S3 ─C_out─ RFOUT
                          │   ├ M1 B (VGH, high gain)       │      (to VDDB) │
                          │   └ dump (VGL, low gain) ─ VDDL VSS              M4 (sink)
                        [L_s]                                                VSS
                          LS_B ─R_s─ VSS
IBIAS ─ bias: reference diode, PMOS mirror, CG replica, M2 and M4 copies ─> VG1, VB2, VB4
EN ─ pull-down, buffer: mirror off, copies clamped    GS, EN ─ step: line replica ─> VGH or VGL
```
Square brackets: inductor models (`ip/ind_q10.sp`, 3.77 ohm/nH) outside the drawn core; the
rest is `lna_core`. Ports of `lna` (`ip/lna.sp`): `RFIN RFOUT VDD VSS IBIAS GS EN`; IBIAS sinks
100 uA from an external reference. Both RF ports are AC-coupled inside. The follower's gate is
biased from its own drain supply VDDB through R_b3, so M3 runs at VDS = VGS and its sink M4 keeps
all the headroom that is left at 1.14 V.

Two 1.2 V CMOS inputs set the mode. GS = 1 steps the gain down by about 10 dB: M1's 20 units
become 6 always-on units (A, on VG1) and 14 high-gain units (B, on VGH), and 16 dump units on
VGL take B's place in low gain. The dump carries about the same current at SRC1, so the input
resistance and the T-match hold, but its signal goes to VDDL instead of D1, so the step is flat
across the band and comes ahead of every stage that compresses. In low gain XSW opens and R_X
drops what R_D1 no longer does, so D1 keeps its DC level and C_c1 does not kick G2. A replica of
four M1 units, fed from the PMOS mirror, drives whichever line is on; the other is clamped to
VSS. EN = 0 powers the core down: the PMOS mirror's gate line is pulled to VDD, XMNP's gate is
clamped, and each bias copy is clamped to VSS, while IBIAS still sinks the reference's 100 uA. A
weak pull-down holds an open EN, or a driver whose supply is off, at power-down. An open GS is
not a supported state.

| EN | GS | mode |
|---|---|---|
| 0 | either | power-down: no stage or mirror current, IBIAS still sinks 100 uA |
| 1 | 0 | high gain |
| 1 | 1 | low gain |

## Status

The core is drawn (`layout/lna_core.py`, 640 x 420 um, 0.269 mm2) with the gain step and the
power-down, passes the kit's DRC and LVS and the wide-metal spacing rules that the kit's deck
does not report (`make wide-space`, CI run of 7ab41f3), and every locked row and every mode row
is judged on its extracted netlist with the four inductor models at the five locked corners. The
real-number model (`model/lna_rnm.sv`) has both modes. It is fitted to the transistors at each
corner by two command benches, `model` (high gain) and `model_modes` (low gain, power-down and
the times of each change), which also compare the two. The views that a chip team integrates
(below) are built by make. The rows still missed, and what is not built yet (the control port),
are listed in `signoff/pending`.

## Views

| View | Target | Written to |
|---|---|---|
| real-number model with `gs` and `en` | `make model-params` | `model/lna_rnm_tt.params` (committed), beside `model/lna_rnm.sv` |
| Touchstone 1.1 files, each locked corner in high gain, low gain and power-down | `make s2p [RUN=build/signoff]` | `build/s2p/lna_CORNER_STATE.s2p` |
| LEF abstract of `lna_core` (CLASS BLOCK, pins on their metals, the rest OBS) | `make lef` | `build/lef/lna_core.lef` |
| schematic view at the extraction's pre_layout = 0, with its wire loads per net | `make wires` | `ip/lna_wires.sp` (committed) |

The Touchstone files come from the sp, modes_sp and sp_pd runs of the last sign-off run, and
`make test` reads each back with scikit-rf (installed under `build/pylib`) against the figures
that run printed. The LEF is judged by the lef check of `signoff/lna_core.toml`. `make compare`
checks the committed wire loads against the extraction and prints the schematic's S21, NF and
IP1dB beside the extracted core's at the five corners. `doc/datasheet.md` has the pin table, the
model's states and what the model leaves out.

Results of the CI run of commit 2d5561f (`.ci/run` in a clean clone with an empty HOME, 8 cores:
`make test`, which runs `signoff run` of each configuration). The schematic rows come from
`signoff run signoff/lna_schematic.toml` (the block files, whose MOS take pre_layout = 0 as the
extraction writes them, with the extraction's wire loads per net); the extracted rows from
`signoff run signoff/lna.toml` (the extracted core with its wiring scaled by cap_cpara and its
fingers merged, and the four inductor models). Each row gives its worst value at each corner, mismatch samples included where the row
has them. The model row compares the model's S21 at 6 GHz, measured from its output in Icarus,
with the transistors' at the same corner, and the model's own rows do the same in low gain and
for the time of each change of mode. Rows marked "own row" are the project's own, the mode rows
among them; "no row" figures are printed only. Every locked row and every mode row is met on the
extracted core, and only the project's ripple row is pending there. The schematic view now
reads within 0.25 dB of the extracted core in S21, 0.09 dB in NF and 0.08 dB in IP1dB at every
corner (`make compare` in the same run), and meets every locked row. It misses only the low-gain
NF, 15.17 dB at ff_hot, where the extracted core reads 14.97 dB. The kit's RF model gives each
instance one gate resistance, and the extraction writes each finger of M1 and the dump as a
device of its own (F31), so that row's 0.03 dB margin on the extracted core rests on how the
fingers are written.

<!-- results: generated by doc/results.py from sign-off runs; do not edit by hand -->
| row | limit | netlist | tt | ss_hot | ff_hot | ff_cold | ff_cold_low |
|---|---|---|---|---|---|---|---|
| S21, lowest 3.1-10.6 GHz | >= 8 dB | schematic | 11.56 | 9.32 | 9.81 | 13.22 | 12.56 |
| S21, lowest 3.1-10.6 GHz | >= 8 dB | extracted | 11.36 | 9.26 | 9.56 | 13.14 | 12.46 |
| S11, highest 3.1-10.6 GHz | <= -7 dB | schematic | -12.29 | -12.40 | -13.74 | -10.34 | -10.71 |
| S11, highest 3.1-10.6 GHz | <= -7 dB | extracted | -12.19 | -12.30 | -13.60 | -10.28 | -10.64 |
| NF, highest 3.1-10.6 GHz | <= 6 dB | schematic | 4.76 | 5.98 | 5.32 | 3.98 | 4.05 |
| NF, highest 3.1-10.6 GHz | <= 6 dB | extracted | 4.67 | 5.88 | 5.23 | 3.90 | 3.97 |
| K, lowest 0.1-20 GHz | > 1 | schematic | 104.00 | 109.90 | 96.26 | 95.68 | 96.86 |
| K, lowest 0.1-20 GHz | > 1 | extracted | 72.85 | 76.19 | 67.07 | 67.37 | 67.91 |
| abs(delta), highest 0.1-20 GHz | < 1 | schematic | 0.991 | 0.992 | 0.988 | 0.993 | 0.993 |
| abs(delta), highest 0.1-20 GHz | < 1 | extracted | 0.991 | 0.992 | 0.988 | 0.993 | 0.993 |
| supply to output, highest 1 MHz-10.6 GHz | <= -12 dB | schematic | -21.22 | -24.43 | -23.84 | -18.65 | -19.72 |
| supply to output, highest 1 MHz-10.6 GHz | <= -12 dB | extracted | -21.69 | -24.47 | -24.06 | -19.10 | -20.18 |
| input P1dB at 6 GHz | >= -20 dBm | schematic | -16.77 | -16.19 | -16.54 | -17.42 | -17.86 |
| input P1dB at 6 GHz | >= -20 dBm | extracted | -16.84 | -16.24 | -16.62 | -17.49 | -17.91 |
| supply power | <= 20 (tt) mW | schematic | 17.73 | - | - | - | - |
| supply power | <= 20 (tt) mW | extracted | 17.73 | - | - | - | - |
| 6 GHz tone gain from power-up | >= 8 dB | schematic | 13.60 | 11.83 | 12.05 | 15.42 | 14.71 |
| 6 GHz tone gain from power-up | >= 8 dB | extracted | 13.58 | 11.85 | 12.02 | 15.40 | 14.69 |
| S21, lowest over 16 mismatch samples | >= 8 (ss_hot) dB | schematic | - | 9.10 | - | - | - |
| S21, lowest over 16 mismatch samples | >= 8 (ss_hot) dB | extracted | - | 9.09 | - | - | - |
| input P1dB over 8 mismatch samples | >= -20 (ff_cold_low) dBm | schematic | - | - | - | - | -18.25 |
| input P1dB over 8 mismatch samples | >= -20 (ff_cold_low) dBm | extracted | - | - | - | - | -18.30 |
| model S21 at 6 GHz against the transistors, abs. difference | <= 1 dB | schematic | 0.00009 | 0.00028 | 0.00012 | 0.00046 | 0.00058 |
| model S21 at 6 GHz against the transistors, abs. difference | <= 1 dB | extracted | 0.00010 | 0.00027 | 0.00012 | 0.00061 | 0.00057 |
| NF at 6 GHz (stretch) | <= 4.5 (tt) dB | schematic | 4.27 | - | - | - | - |
| NF at 6 GHz (stretch) | <= 4.5 (tt) dB | extracted | 4.16 | - | - | - | - |
| M1 VDS - VDSAT (own row) | >= 50 mV | schematic | 246.54 | 276.98 | 81.10 | 361.45 | 275.72 |
| M2 VDS - VDSAT (own row) | >= 50 mV | schematic | 479.48 | 471.05 | 365.14 | 555.09 | 460.40 |
| M3 VDS - VDSAT (own row) | >= 50 mV | schematic | 507.80 | 523.22 | 416.62 | 496.27 | 483.79 |
| M4 VDS - VDSAT (own row) | >= 50 mV | schematic | 178.80 | 89.34 | 158.97 | 270.32 | 173.65 |
| XMPR VSD - VSDSAT (own row) | >= 50 mV | schematic | 262.47 | 163.25 | 245.80 | 377.95 | 264.66 |
| M1 current (own row) | 2.55-3.45 mA | schematic | 2.96 | 2.77 | 3.04 | 3.03 | 2.88 |
| M2 current (own row) | 4.25-5.75 mA | schematic | 4.95 | 4.70 | 4.90 | 5.25 | 4.97 |
| follower current (own row) | 4.93-6.67 mA | schematic | 5.81 | 5.30 | 5.99 | 6.26 | 5.82 |
| supply power, every corner (own row) | <= 20 mW | schematic | 17.73 | 15.73 | 17.12 | 19.70 | 16.80 |
| gain step at 6 GHz, high minus low gain (own row) | 10-14 dB | schematic | 10.55 | 10.52 | 10.39 | 10.68 | 10.64 |
| gain step at 6 GHz, high minus low gain (own row) | 10-14 dB | extracted | 10.58 | 10.54 | 10.43 | 10.71 | 10.67 |
| gain step's departure from its 6 GHz value, 3.1-10.6 GHz (own row) | <= 1.5 dB | schematic | 0.64 | 0.61 | 0.76 | 0.62 | 0.62 |
| gain step's departure from its 6 GHz value, 3.1-10.6 GHz (own row) | <= 1.5 dB | extracted | 0.64 | 0.61 | 0.72 | 0.62 | 0.62 |
| low gain: S11, highest 3.1-10.6 GHz (own row) | <= -7 dB | schematic | -9.34 | -9.59 | -10.24 | -8.03 | -8.25 |
| low gain: S11, highest 3.1-10.6 GHz (own row) | <= -7 dB | extracted | -9.32 | -9.57 | -10.21 | -8.01 | -8.23 |
| low gain: K, lowest 0.1-20 GHz (own row) | > 1 | schematic | 760.17 | 796.56 | 832.13 | 677.23 | 708.46 |
| low gain: K, lowest 0.1-20 GHz (own row) | > 1 | extracted | 553.67 | 580.92 | 598.88 | 494.83 | 516.88 |
| low gain: abs(delta), highest 0.1-20 GHz (own row) | < 1 | schematic | 0.99 | 0.99 | 0.99 | 0.99 | 0.99 |
| low gain: abs(delta), highest 0.1-20 GHz (own row) | < 1 | extracted | 0.99 | 0.99 | 0.99 | 0.99 | 0.99 |
| low gain: NF, highest 3.1-10.6 GHz (own row) | <= 15 dB | schematic | 13.89 | 15.02 | 15.17 | 12.44 | 12.50 |
| low gain: NF, highest 3.1-10.6 GHz (own row) | <= 15 dB | extracted | 13.67 | 14.83 | 14.97 | 12.32 | 12.38 |
| low gain: supply to output, highest (own row) | <= -12 dB | schematic | -18.94 | -17.84 | -19.12 | -19.11 | -19.04 |
| low gain: supply to output, highest (own row) | <= -12 dB | extracted | -19.53 | -18.21 | -19.64 | -19.93 | -19.76 |
| low gain: input P1dB at 6 GHz (own row) | >= -10 dBm | schematic | -8.19 | -7.62 | -7.82 | -8.65 | -8.90 |
| low gain: input P1dB at 6 GHz (own row) | >= -10 dBm | extracted | -8.17 | -7.60 | -7.82 | -8.63 | -8.87 |
| power-down: supply current beyond IBIAS (own row) | <= 10 (tt) uA | schematic | 0.02 | - | - | - | - |
| power-down: supply current beyond IBIAS (own row) | <= 10 (tt) uA | extracted | 0.02 | - | - | - | - |
| power-down: supply current beyond IBIAS, every corner (own row) | <= 50 uA | schematic | 0.02 | 0.06 | 1.47 | 0.01 | 0.01 |
| power-down: supply current beyond IBIAS, every corner (own row) | <= 50 uA | extracted | 0.02 | 0.06 | 1.47 | 0.01 | 0.01 |
| power-down with EN open: supply current beyond IBIAS (own row) | <= 50 uA | schematic | 0.01 | 0.06 | 1.46 | 0.01 | 0.01 |
| power-down with EN open: supply current beyond IBIAS (own row) | <= 50 uA | extracted | 0.01 | 0.06 | 1.46 | 0.01 | 0.01 |
| wake: stage currents 1 us after EN rises, off settled (own row) | <= 2 % | schematic | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| wake: stage currents 1 us after EN rises, off settled (own row) | <= 2 % | extracted | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| wake: 6 GHz tone against the mode's ac gain (own row) | <= 0.5 dB | schematic | 0.05 | 0.04 | 0.05 | 0.06 | 0.06 |
| wake: 6 GHz tone against the mode's ac gain (own row) | <= 0.5 dB | extracted | 0.05 | 0.04 | 0.05 | 0.06 | 0.06 |
| start-up: stage currents off a fast power-up (own row) | <= 2 % | schematic | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| start-up: stage currents off a fast power-up (own row) | <= 2 % | extracted | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| start-up: M1 current (own row) | 2.55-3.45 mA | schematic | 2.96 | 2.77 | 3.05 | 3.04 | 2.88 |
| start-up: M1 current (own row) | 2.55-3.45 mA | extracted | 2.96 | 2.77 | 3.05 | 3.04 | 2.88 |
| start-up: M2 current (own row) | 4.25-5.75 mA | schematic | 4.96 | 4.70 | 4.93 | 5.25 | 4.98 |
| start-up: M2 current (own row) | 4.25-5.75 mA | extracted | 4.96 | 4.70 | 4.93 | 5.25 | 4.98 |
| start-up: follower current (own row) | 4.93-6.67 mA | schematic | 5.81 | 5.30 | 5.99 | 6.26 | 5.82 |
| start-up: follower current (own row) | 4.93-6.67 mA | extracted | 5.81 | 5.30 | 5.99 | 6.26 | 5.82 |
| GS edge: 6 GHz envelope within 0.5 dB of the new mode (own row) | <= 50 ns | schematic | 14.16 | 14.11 | 14.83 | 11.09 | - |
| GS edge: 6 GHz envelope within 0.5 dB of the new mode (own row) | <= 50 ns | extracted | 14.41 | 14.57 | 15.01 | 11.42 | - |
| power-down: gate and bias nets, farthest from their rails (own row) | <= 50 mV | schematic | 0.00 | 0.00 | 0.03 | 0.00 | 0.00 |
| power-down: VDD - V(IBIAS) left to the reference (own row) | >= 0.3 V | schematic | 0.53 | 0.39 | 0.48 | 0.68 | 0.56 |
| S21 ripple 3.1-10.6 GHz (own row at tt) | aim <= 3 dB | schematic | 2.10 | 2.69 | 2.40 | 2.26 | 2.23 |
| S21 ripple 3.1-10.6 GHz (own row at tt) | <= 2 (tt), aim <= 3 dB | extracted | 2.28 | 2.76 | 2.62 | 2.32 | 2.30 |
| NF, highest over 16 mismatch samples (own row) | <= 6 (ss_hot) dB | extracted | - | 5.92 | - | - | - |
| power-down: S21, highest 3.1-10.6 GHz (own row) | <= -30 dB | extracted | -49.77 | -49.90 | -49.88 | -48.98 | -48.95 |
| model S21 at 6 GHz in low gain against the transistors, abs. difference (own row) | <= 1 dB | extracted | 0.00001 | 0.00001 | 0.00097 | 0.00001 | 0.00001 |
| model settle time minus the transistors', least of three edges (own row) | >= 0 ns | extracted | 0.269 | 0.270 | 0.274 | 0.269 | 0.267 |
| S22, highest 3.1-10.6 GHz (no row) | aim <= -8 dB | schematic | -6.34 | -6.86 | -6.64 | -5.57 | -5.71 |
| S22, highest 3.1-10.6 GHz (no row) | aim <= -8 dB | extracted | -6.42 | -6.92 | -6.73 | -5.64 | -5.78 |
| low gain: supply power (no row) | printed mW | schematic | 18.04 | 16.00 | 17.48 | 19.99 | 17.06 |
| low gain: supply power (no row) | printed mW | extracted | 18.04 | 16.00 | 17.48 | 19.99 | 17.06 |
| EN pull-down current at EN = 1 (no row) | printed uA | schematic | 2.32 | 1.45 | 2.01 | 3.75 | 3.12 |
| EN pull-down current at EN = 1 (no row) | printed uA | extracted | 2.32 | 1.45 | 2.01 | 3.75 | 3.12 |
<!-- end of results -->

Corners (locked): tt 1.2 V 27 C; ss_hot ss 1.14 V 85 C with rppd and cap_cmim bcs (lowest
gain, highest noise); ff_hot ff 1.14 V 85 C with rppd and cap_cmim wcs (least input-stage
headroom, slowest RCs); ff_cold ff 1.26 V -40 C and ff_cold_low ff 1.14 V -40 C, both bcs.
Every crossing of process, supply, temperature and passives was run once (`make crossings`,
commit 6453c5b, before the modes), with the RF benches on the extracted core and headroom on the
schematic. The table is `doc/crossings.md`, and no figure there misses its limit. `make
crossings` now runs the mode benches too, but it has not been run on the core with the modes.
The low-gain noise figure misses 15 dB at ss, 1.14 V, 85 C with typical or wcs passives.

Stage currents at tt (schematic, headroom bench of the same run): M1 2.96 mA, M2 4.95 mA, M3 5.81 mA, set by
the mirror from IBIAS. They depart from the statement of work's first budget (2.0, 2.5 and
3.0 mA) for the reasons in `doc/failures.md` (F3, F10, F18). The supply power is 17.73 mW at tt
on both netlists in the CI run above (17.02 mW in the sign-off runs of 6453c5b, before the modes:
the step's line replica takes 600 uA).

Departure from the review's fix for the gain's fall with temperature (R26): the currents do not
track temperature or rppd. The scratch runs of F18 on the extracted netlist showed that they buy
little gain (M2 25 % higher gave +0.25 dB at ss_hot), so the gain's floor was raised at its cause instead: M2 is twice as wide
and runs at a lower current density, and the middle of the band is lower, so the output
compresses later. In the crossings above (extracted) S21 at 3.1 GHz still falls by 2.4 dB from
-40 to 85 C at ss, 1.14 V with bcs passives, but the lowest S21 is 8.98 dB or more at every
crossing.

## Using it

- `make test`: the README's test command, which CI (`.ci/run`) calls. It runs the unit tests of
  the measurement, extraction and layout-check scripts, draws the core (`make gds`), writes the
  netlist that LVS compares (the block files without their wire loads), extracts the core,
  scales its wiring capacitors by the kit's cap_cpara and merges its MOS fingers by m, writes
  the LEF, checks the space beside wide metal on the drawn core (`make wide-space`: M1.e-f and
  Mn.e-f, which the kit's KLayout deck does not report), prints `signoff/pending`, and runs
  `signoff run` whole on each configuration in `signoff/`, the three side by side, each into its
  own log under `build/logs/`, printed in turn. Then it runs `make compare` and writes the
  Touchstone files and reads them back.
- `make sim`: the function bench (supply edge, bias from the 100 uA source, then a -30 dBm
  6 GHz tone) on the extracted core at tt.
- `make bench B=noise C=ss_hot [CONFIG=signoff/lna_schematic.toml]`: one bench at one corner.
- `make gds`, `make png`: the layout and its picture `doc/lna_core.png`.
- `make lef`, `make s2p [RUN=build/signoff]`, `make wires`, `make compare`: the views above.
- `make crossings [ONLY=NAME,NAME]`: every crossing of process, supply, temperature and
  passives, the RF benches on the extracted core and headroom on the schematic, outside CI.
  It writes `doc/crossings.md`, or `build/crossings/crossings.md` for a few crossings.
- `make results`: rewrite the table above from the last sign-off runs.
- `make datasheet [RUN=build/signoff]`: `doc/datasheet.md` and its plots from one sign-off run
  (installs matplotlib under `build/pylib`).
- `make sweeps`: ultra-wideband pulses, group delay and P1dB across the band through the model
  at the five corners, about 11 minutes, outside CI; writes `doc/sweeps.md`.
- `make model-params`: the model's committed tt parameter file `model/lna_rnm_tt.params`, both
  command benches at tt merged, from the extracted core.

This project needs `signoff`, its sign-off tool (installed on the machine, with ngspice 45, KLayout,
Magic, Netgen, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`; the model's fit needs
numpy, which `.ci/run` installs if it is missing). Its last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list.
In the CI run above, lna_core ended SIGNOFF PASS, and lna and lna_schematic SIGNOFF OPEN. The
faults checks caught all six planted faults: L_D2 typed 0.16 nH failed s21 with 3.70 dB at
ss_hot, L_D1 tied to VDD failed psr with +20.9 dB at ff_cold, the low-gain decode's GS input
tied to VSS failed step_6g with 3.82 dB at ff_hot, the mirror's feed left on in power-down
failed pd_current with 53.8 uA at ff_hot, M4's copy clamp left out failed pd_nodes (schematic)
with 237.9 mV at ff_cold_low, and the via left out of the mirror's VDD tap failed LVS. The lef
check of lna_core passed, and the 15 Touchstone files read back to every printed digit. That
run, whose `make test` runs the three configurations side by side, took 1477 s on 8 cores.
The CI run of 035356d, after the review's text mends, gave the same figures (every values.csv
equal) in 1346 s. The CI run of 7ab41f3 gave the same results table in 1035 s, with no
violation from `make wide-space`, and `doc/datasheet.md` is written from it.

## Layout of the sources

- `ip/`: the blocks (`lna_cg`, `lna_cs`, `lna_sf`, `lna_bias` with the power-down, `lna_step`
  with the gain step's lines and load supply, `lna_vddf`), the core that joins them
  (`lna_core`), the inductor model and the top (`lna`), and `lna_wires.sp`, the wire loads of
  the schematic view (generated by `layout/wireloads.py`).
- `benches/`: plain ngspice decks, one figure family each (`sp`, `noise`, `psr`, `p1db`,
  `power`, `function`, and `headroom`, which probes devices and so runs on the schematic only);
  for the modes `modes_sp` (both gains and the step), `noise_lg`, `psr_lg`, `p1db_lg`, `pd`
  (power-down current, EN driven low and open), `pd_nodes` (schematic only), `wake`, `startup`
  and `gs_settle`; `sp_pd` (S-parameters in power-down); `benches/rfmeas.py` turns what they
  write into figures.
- `layout/`: `lna_core.py` (the drawing), `lvs_netlist.py` (the LVS netlist), `cpara.py` (the
  extracted netlist that sign-off simulates: wiring scaled by cap_cpara, fingers merged),
  `wireloads.py` (the schematic's wire loads from the extraction), `wide_space.py` (M1.e-f and
  Mn.e-f, space beside wide metal), `png.py`.
- `signoff/`: `lna.toml` (every locked row on the extracted core), `lna_schematic.toml` (the same
  rows on the schematic view, plus headroom and stage-current rows),
  `lna_core.toml` (DRC, LVS and extraction of the drawn core), the locked copy
  `lna.limits.toml`, and `pending`.
- `model/`: `lna_rnm.sv` (the real-number model: in each of high gain, low gain and power-down a
  fitted S21 as a discrete-time filter at 200 GS/s, seeded input noise from the NF and tanh
  compression from the IP1dB, a crossfade over the transistors' time at each change, output 0
  below 1.0 V or 50 uA of bias), `rnmfit.py` (the vector fit and the parameter file),
  `lna_rnm_tt.params` (generated by `make model-params`), and the testbench with its mode sequence.
- `benches/model.py`, `benches/model_fit.sp`: the command bench `model`;
  `benches/model_modes.py` with `model_modes.sp` and `model_modes_tran.sp`: the command bench
  `model_modes`.
- `views/`: `lef.py` (the LEF abstract) and `s2p.py` (the Touchstone files);
  `tests/s2p_readback.py` reads those back after the sign-off run.
- `tests/faults/`: the planted faults, each a patch that the faults check applies to a copy:
  L_D2 typed 0.16 nH (fails s21), L_D1 tied to VDD (fails psr), the GS input of the low-gain
  decode tied to VSS in the block file and the drawing (fails step_6g), the mirror's feed XMNP
  left on in power-down, also in both (fails pd_current), M4's copy clamp XMC4 left out (fails
  pd_nodes of `lna_schematic`), and a via left out of the bias mirror's VDD tap in the drawing
  (fails LVS of `lna_core`).
- `crossings/`: the crossings configuration and its runner. `sweeps/`: the model's sweeps.
- `doc/`: `design_review.rst` (the review findings and what shows each handled),
  `failures.md` (design failures, with cause and fix), `crossings.md`, `sweeps.md`, `datasheet.md`
  with its generator `datasheet.py` and plots, `compare.py` (the schematic beside the extracted
  core), `lna_core.png`.
