* lna_cg: common-gate input stage with T-match, 3.1-10.6 GHz, IHP SG13G2.
*
* Ports: RFIN   RF input pad side of the DC block C_in
*        IN_A   C_in to the series line L1 (L1 = ind_q10 0.4 nH, IN_A -> SRC1, outside the core)
*        SRC1   M1 source; shunt branch L_s (ind_q10 8 nH, SRC1 -> LS_B, outside the core)
*        LS_B   L_s to R_s
*        D1T    R_D1 to the peaking coil L_D1 (ind_q10 4.6 nH, D1T -> D1, outside the core)
*        D1     M1 drain, the stage output
*        VG1    M1 gate, a DC bias from the replica in lna_bias (VG1 ~ 0.67 V at tt)
*        VDDF   filtered supply (about 1.10-1.12 V at tt)
*        VSS
*
* T-match: M1's input resistance (r0 + Z_L)/(1 + (gm + gmb) r0) is about 55 ohm with
* R_D1 = 213 ohm and gm1 = 20.6 mS; L_s + R_s (R = R_s + R_Ls = 5.0 + 30.2 = 35.2 ohm) is
* R_p = R + (w L_s)^2 / R = 725 ohm at 3.1 GHz in parallel (50/R_p = 0.07), so the shunt
* carries the DC current and tunes out C(SRC1) near 6 GHz at small noise cost. C_in and L1
* set the band edges of S11.
* Bias: 2.0 mA. The replica in lna_bias is one unit of M1 (w=5u l=0.13u ng=2, M1/20) with
* 20 (R_s + R_Ls) = 704 ohm in its source.
* gm1 is 20.6 mS, below the architecture's 25-30 mS: a 25.6 mS M1 (W = 200 um) carries 140 fF
* of drain capacitance, and the best tuning found for it in the schematic quick bench at tt
* gave a gain of 3.1 at 10.6 GHz and no better noise figure (4.3 dB worst in band). W = 100 um
* puts the D1 node at about 121 fF (Cdd1 74 fF, wire 10 fF, the next stage's 37 fF), above the
* architecture's 100 fF; the gain falls from 4.6 at 6 GHz to 3.7 at 10.6 GHz (tt).

.subckt lna_cg RFIN IN_A SRC1 LS_B D1T D1 VG1 VDDF VSS

* C_in: input DC block, 35 x 35 um = 1.84 pF; with L1 it sets the low band edge of S11
* (S11 -15.8 dB at 3.1 GHz, tt); MINUS (bottom plate) on IN_A keeps its plate parasitic off the pad.
XCIN RFIN IN_A cap_cmim w=35u l=35u

* M1: common gate, 2.0 mA, W = 40 fingers x 2.5 um = 100 um, l = 0.13 um; gm 20.6 mS,
* gmb 2.4 mS, gds 1.2 mS, VDS - VDSAT ~ 0.39 V at tt. Drawn as 20 units of 2 fingers
* (w=5u ng=2), each the replica's device: separate instances give M1 its true mismatch
* (one unit's sigma / sqrt(20)) against the 1-unit replica, and the RF model's fixed
* per-instance gate resistance (rgo = 40 ohm) becomes 2 ohm in parallel, near the layout's
* finger-by-finger extraction; one 40-finger instance would carry 40 ohm at the gate,
* NF +2 dB in a common-gate stage. 2.5 um fingers: gate-resistance and drain area balance.
XM1_01 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_02 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_03 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_04 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_05 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_06 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_07 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_08 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_09 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_10 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_11 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_12 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_13 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_14 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_15 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_16 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_17 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_18 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_19 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
XM1_20 D1 VG1 SRC1 VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1

* R_s: T-match shunt resistor, 5.0 ohm (260 ohm/sq x 0.5/40 + heads); kept small so that
* R_p(3.1 GHz) stays high (noise); 40 um wide for 2.2 mA; SRC1 = 2 mA x 35.2 ohm = 70 mV.
XRS LS_B VSS VSS rppd w=40u l=0.5u b=0

* R_D1: load, 213 ohm (8 x 6.3 um); gain ~4.2 with M1's 55 ohm input; drop 0.43 V at 2 mA
* (<= 0.5 V); 8 um wide keeps 2 mA at 0.25 mA/um.
XRD1 VDDF D1T VSS rppd w=8u l=6.3u b=0

* C_byp: gate bypass, 82 x 82 um = 10.1 pF: 5 ohm at 3.1 GHz against Cgs1 = 112 fF; halving it
* costs 0.2 dB of gain at 3.1 GHz (quick bench). No series rppd at the gate: resistance there
* adds its noise to a common-gate stage almost in full (about R/50 in F); the bias block's
* rppd filter feeds VG1 at DC.
XCB VG1 VSS cap_cmim w=82u l=82u

* Estimated wire loads (until the core is drawn).
* IN_A: C_in bottom plate and the route to the L1 terminal
XPIN IN_A VSS cparasitic c=15f
* SRC1: 20 source straps and the two coil terminals
XPSR SRC1 VSS cparasitic c=15f
* LS_B: short strap, low-impedance node
XPLB LS_B VSS cparasitic c=5f
* D1T: R_D1 to the L_D1 terminal
XPDT D1T VSS cparasitic c=5f
* D1: drain strap to L_D1 and the gain stage's coupling capacitor
XPD1 D1 VSS cparasitic c=10f

.ends lna_cg
