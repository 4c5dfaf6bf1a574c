* lna_cg: common-gate input stage with T-match, 3.1-10.6 GHz, IHP SG13G2.
*
* Ports: RFIN   RF input pad side of the DC block C_in
*        IN_A   C_in to the series line L1 (ind_q10 0.43 nH, IN_A -> SRC1, outside the core)
*        SRC1   M1 source; shunt branch L_s (ind_q10 3.83 nH, SRC1 -> LS_B, outside the core)
*        LS_B   L_s to R_s
*        D1T    R_D1 to the peaking coil L_D1 (ind_q10 7.2 nH, D1T -> D1, outside the core)
*        D1     M1 drain, the stage output
*        VG1    M1 gate, a DC bias from the replica in lna_bias (0.67 V at tt)
*        VDDF   filtered supply (1.13 V at tt)
*        VSS
*
* T-match: M1's input resistance (r0 + Z_L)/(1 + (gm + gmb) r0) rises above 1/gm1 with the
* peaked load Z_L; the shunt L_s + R_s (R = R_s + R_Ls = 5.0 + 14.4 = 19.4 ohm) is
* R_p = R + (w L_s)^2 / R = 305 ohm at 3.1 GHz in parallel (50/R_p = 0.16) and tunes out the
* source node's capacitance near 7 GHz; C_in and L1 set the band edges of S11.
* Bias: 2.5 mA (gm1 = 23.8 mS, VGS1 0.63 V, SRC1 48 mV, D1 0.50 V at tt). The replica in
* lna_bias is one unit of M1 (w=5u l=0.13u ng=2, M1/20) with 20 (R_s + R_Ls) = 389 ohm in its
* source. 2.5 mA rather than the 2.0 mA first planned: gm1 and the gain ahead of the later
* stages carry the noise figure at the band edges (doc/failures.md, F3).
* M1 stays at 100 um (gm1 below the 25-30 mS first planned): 200 um doubles the drain overlap
* capacitance (0.5 fF/um) at D1, which already carries about 130 fF with the next stage.

.subckt lna_cg RFIN IN_A SRC1 LS_B D1T D1 VG1 VDDF VSS

* C_in: input DC block, 34 x 34 um = 1.73 pF; with L1 it sets the low band edge of S11;
* MINUS (bottom plate) on IN_A keeps its plate parasitic off the pad.
XCIN RFIN IN_A cap_cmim w=34u l=34u

* M1: common gate, 2.5 mA, W = 40 fingers x 2.5 um = 100 um, l = 0.13 um; gm 23.8 mS,
* VDS - VDSAT 0.25 V at tt, 0.21 V at ss_cold (function bench). Drawn as 20 units of 2 fingers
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
* R_p(3.1 GHz) stays high (noise); 40 um wide for 2.5 mA; SRC1 = 2.5 mA x 19.4 ohm = 48 mV.
XRS LS_B VSS VSS rppd w=40u l=0.5u b=0

* R_D1: load, 228 ohm (8 x 6.76 um); drop 0.57 V at 2.5 mA (D1 at 0.50 V, tt); with L_D1 = 7.2 nH it
* peaks the stage near 5-6 GHz (stagger-tuned against the gain stage's peak near 10 GHz);
* 8 um wide keeps 2.5 mA at 0.31 mA/um.
XRD1 VDDF D1T VSS rppd w=8u l=6.76u b=0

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
