# Design review: findings and what shows each handled

The plan's design review (one round, by reading) found nine faults, R1-R9; a second review of
the plan added the case under "Second review". Each line names the bench figure or run that
shows the finding handled, or says that it is still open and listed in `signoff/pending`.
Figures are from `signoff run signoff/lna.toml` on the schematic (kit models, estimated wire
loads), the run recorded in the README; design-aid figures (stage gains, margins, currents) are
those the benches print in that run's logs (`build/signoff/lna/spec/BENCH/CORNER/`).

| # | finding | shown by | status |
|---|---|---|---|
| R1 | The input stage had voltage gain but too little power gain | noise bench, NF at 3.1, 6 and 10.6 GHz at every corner (row nf): worst 5.91 dB (ss_hot); sp prints each stage's gain: CG +12.7 dB at 6 GHz (tt) | met at every corner on the schematic |
| R2 | R_p of the T-match falls as w^2 | noise prints NF at 3.1 GHz: 5.81 dB at ss_hot; R_p(3.1 GHz) = 305 ohm, 50/R_p = 0.16 (L_s 3.83 nH, R = 19.4 ohm) | NF met; 50/R_p = 0.16 is over the budget's 0.15 |
| R3 | A -4 dB follower needs 46-65 mS from 3 mA | sp prints the follower's gain at 10.6 GHz at every corner: -6.22, -6.84, -6.13, -5.83 dB (tt, ss_hot, ss_cold, ff_cold); M3 80 um, gm3 33 mS at 5 mA | follower at -5.8 to -6.8 dB at 10.6 GHz, inside what S21 needs |
| R4 | Compression at the highest-gain corner meets the follower's current | p1db at ff_cold: -18.24 dBm, lowest M3 current at the compression drive 0.99 mA; row p1db_mismatch: -18.51 dBm worst of 8 | met; the follower runs at 5 mA (the architecture's fallback), a departure from the 3 mA budget recorded in the README |
| R5 | The follower's Cgd carries raw VDD ripple into D2 | psr prints its worst value and frequency: -30.5 dB at 4.2 GHz (tt), -26.4 dB at 0.67 GHz (ff_cold) | met; VDDB has its own section (15.2 ohm, 39 pF) |
| R6 | The corners paired the passives so as to cancel the gain spread | the whole `signoff run` at the locked corners ss_hot (bcs rppd, wcs cap), ss_cold, ff_cold (wcs rppd, bcs cap) | all four corners run; S21 lowest at ss_hot (9.11 dB) |
| R7 | The bias copies did not reproduce their devices' DC conditions | power bench at tt: M1 2.47 mA, M2 4.08 mA, M3 5.08 mA against 2.5, 4.0 and 5.0 mA (within 5 %); replica with 20 (R_s + R_Ls) and a drain resistor at M1's VDS; M2 and M4 copies held near their VDS | met at tt |
| R8 | R_s's DC drop starved the replica's PMOS feed at ss_cold | function bench, operating point from its transient: feed VSD - VDSAT 245 mV, M1 VDS - VDSAT 211 mV, M4 VDS - VDSAT 76 mV at ss_cold; I(M1)/(20 I_replica) 0.991 at tt | met; SRC1 is 48 mV at tt |
| R9 | Mismatch was sampled only where nothing binds | rows s21_mismatch (16 samples at ss_hot): 8.93 dB worst; p1db_mismatch (8 at ff_cold): -18.51 dBm worst; matched devices drawn as separate instances (M1's 20 units against the one-unit replica) | met |

## Second review

| # | case | what was run or read | status |
|---|---|---|---|
| 2-1 | The RF limits are gated only on the schematic, not on the extracted core: the plan had the RF rows in `signoff/lna.toml` (kind models) and only DRC, LVS and one row in `signoff/lna_core.toml`, so wire capacitance added by the drawing could ship an S21 below 8 dB unseen | read: `signoff help models` judges a listed cell on its schematic until the cell is given its layout (`parasitics = "c"`), then on the extracted netlist; nothing was simulated, as no layout exists | held for the plan as written; not built yet: the rule (lna_core takes its layout in `signoff/lna.toml`, so every locked RF row runs on the extracted core with its inductor models at all four corners) stands in the layout row of `signoff/pending` |
