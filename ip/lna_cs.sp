* lna_cs: common-source gain stage of the watchband LNA (drawn core part).
* Ports: D1 (CG drain, input), D2T (R_D2 end of the peaking branch), D2 (M2 drain, output),
*        VB2 (M2 gate bias from the bias block, no DC current), VDDF (filtered supply), VSS.
* The shunt-peaking inductor L_D2 (ind_q10, 1.9 nH) runs from D2T to D2 outside the core.
* Stage gain V(D2)/V(D1) +4.1 to +4.7 dB from 3.1 to 10.6 GHz (schematic, tt, quick bench
* with a 250 ohm / 60 fF source at D1, ideal bias and supplies, and lna_sf as load).
.subckt lna_cs D1 D2T D2 VB2 VDDF VSS
* C_c1: 1.54 pF, 32x32 um; 25x M2's gate load, so the D1-G2 divider costs 0.35 dB and
* the series input capacitance at D1 stays near M2's own (about 59 fF).
XCc1 D1 G2 cap_cmim w=32u l=32u
* R_b2: 9.8 kohm, 38 squares of 0.5 um; C_c1 R_b2 corner 11 MHz, far below the band;
* its noise current sees a few hundred ohm at G2, small after the CG gain.
XRb2 VB2 G2 VSS rppd w=0.5u l=19u b=0
* M2: 12 x 2 um, l = 0.13 um, 2.5 mA (104 uA/um): gm2 about 13 mS; kept small so it
* loads D1 with only about 59 fF; VGS about 0.81 V at VDS 0.78 V, VDSAT about 0.3 V.
XM2 D2 G2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=12 rfmode=1
* R_D2: 126 ohm, 8 um wide (0.31 mA/um at 2.5 mA), 0.32 V drop (limit 0.45 V); with
* gm2 and L_D2 it sets the +4.1 to +4.7 dB; it is also the series damping of the peaking branch
* (branch Q = w L_D2 / (R_D2 + R_L) = 0.95 at 10.6 GHz), so no separate damping R is fitted.
XRd2 VDDF D2T VSS rppd w=8u l=3.6u b=0
* estimated wire loads
XCwg2 G2 VSS cparasitic c=5f
XCwd2 D2 VSS cparasitic c=10f
XCwdt D2T VSS cparasitic c=5f
.ends lna_cs
