* lna_cs: common-source gain stage (part of the drawn core lna_core).
* Ports: D1 (CG drain, input), D2T (R_D2 end of the peaking branch), D2 (M2 drain, output),
*        VB2 (M2 gate bias from lna_bias, no DC current), VDDF (filtered supply), VSS.
* Shunt peaking: L_D2 (ind_q10, 2.44 nH, in lna.sp) from D2T to D2, outside the core. The stage
* peaks near 10 GHz (L_D2 against about 110 fF at D2) to lift the top of the band, where the
* common-gate stage's D1 node rolls off: the two are stagger-tuned.
* Current 4.0 mA, above the 2.5 mA first budget: gm2 carries the gain and the noise of the
* second stage at 10.6 GHz, where the common-gate gain is lowest (see doc/failures.md).
.subckt lna_cs D1 D2T D2 VB2 VDDF VSS
* C_c1: 1.54 pF, 32 x 32 um; about 25x M2's gate load, so the D1-G2 divider costs 0.35 dB;
* C_c1 R_b2 corner 11 MHz, far below the band.
XCc1 D1 G2 cap_cmim w=32u l=32u
* R_b2: 9.8 kohm, 38 squares of 0.5 um; its noise current sees a few hundred ohm at G2.
XRb2 VB2 G2 VSS rppd w=0.5u l=19u b=0
* M2: 14 fingers of 2 um (28 um), l = 0.13 um, 4.0 mA (143 uA/um): gm2 18 mS (tt) while the
* input stays a light load on D1 (about 60 fF). Drawn as 7 instances of 2 fingers: the RF
* model puts a fixed gate and substrate resistance on each instance (40 ohm at the gate); as one
* 12-finger instance those added 0.43 to the noise factor at 10.6 GHz (doc/failures.md, F2).
XM2_1 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_2 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_3 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_4 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_5 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_6 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XM2_7 D2 G2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
* R_D2: 82 ohm (8 um x 2.27 um, 0.5 mA/um), 0.33 V drop at 4.0 mA (limit 0.45 V); with L_D2
* it sets the stage's gain and the peak near 10 GHz, and it damps the peaking branch.
XRd2 VDDF D2T VSS rppd w=8u l=2.27u b=0
* estimated wire loads
XCwg2 G2 VSS cparasitic c=5f
XCwd2 D2 VSS cparasitic c=10f
XCwdt D2T VSS cparasitic c=5f
.ends lna_cs
