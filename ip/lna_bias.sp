* lna_bias: bias generator of the watchband LNA (part of the drawn core lna_core).
*
* Ports: IBIAS  100 uA sunk from an external reference; the pin sits at one VGS of XMREF
*        VG1    gate of the common-gate M1 (lna_cg), from a replica of M1
*        VB2    bias of the gain stage's M2 (reaches M2's gate through R_b2 in lna_cs)
*        VB3    gate bias of the follower M3 (G3, through R_b3 in lna_sf), 1.12 V at tt
*        VB4    gate of the follower's sink M4 (lna_sf)
*        VDD VSS
*
* Structure: XMREF (l = 2 um NMOS diode) -> XMNP -> PMOS diode XMPD -> PMOS copies that feed
* one diode-connected copy per stage device. Every copy is held near the VDS of the device it
* biases, so each mirror ratio is a width ratio:
*   - VG1: replica XMR = one of M1's 20 units (w = 5 um, 2 fingers, l = 0.13 um) at I1/20 =
*          125 uA, with 20 (R_s + R_Ls) = 389 ohm in its source, so VG1 = VGS1 + SRC1; R_1R
*          holds its drain near M1's VDS (about 0.45 V). I1 = 2.5 mA.
*   - VB2: M2 copy XM2R at 100 uA; R_2R drops about VGS2 - VDS2, so XM2R sits near M2's VDS.
*          I2 = 4.0 mA.
*   - VB4: M4 copy XM4R at 50 uA; R_4R drops VGS4 - VDS4, so XM4R sits near M4's VDS (about
*          0.35 V). I4 = I3 = 5.0 mA.
*   - VB3: two diodes (an M3-like l = 0.13 um device over an l = 0.5 um device) fed from VDD
*          by rppd; G3 sits at 1.12 V at tt (not the 0.9 V first planned: M3's bulk is at VSS).
*          The stack's top is within 30-130 mV of VDD, so its feed carries only 3-16 uA over
*          the corners and the upper diode does not track VGS3 closely (0.70-0.72 V against
*          0.75-0.83 V); M4 still keeps >= 50 mV of margin at the four corners (function
*          bench). doc/failures.md, F8.
* Every output is low-passed by 2 kohm rppd + 5 pF cap_cmim (corner about 16 MHz). No
* output carries DC current, so the filters drop no DC voltage. There is no self-biased loop,
* so there is no start-up state; the bias settles within about 0.3 us of the supply edge.
*
* Scaling rules:
*   M1 (N units): XMR stays one unit; XMPR = I1/20; XRR = 20 (R_s + R_Ls), rppd 260 ohm/sq
*          plus 35 ohm.um/w per end, weff = w + 6 nm.
*   M2: XM2R width = (M2 width) x 100 uA / I2, corrected for the narrow-width effect (set in
*          simulation: 0.76 um copies 14 x 2 um at 4.0 mA); R_2R = (VGS2 - VDS2) / 100 uA.
*   M4: XM4R width = (M4 width) x 50 uA / I4, same l (2.24 um copies 40 x 5 um at 5 mA, set in
*          simulation); R_4R = (VGS4 - VDS4) / 50 uA.
*   M3: XM3A width about (M3 width) x I(XRB3) / I3.
* Matched devices are separate instances (m= would share one mismatch draw).
* Currents at tt, 27 C, 1.2 V: reference 100 uA (external); XMPD 50, XMPR 125, XMP2 100,
* XMP4 50, XRB3 11 uA: about 0.34 mA of bias.

.subckt lna_bias IBIAS VG1 VB2 VB3 VB4 VDD VSS

* --- reference and PMOS tree --------------------------------------------------------------
* reference diode: l = 2 um for low CLM and good matching; 2 x 3 um sets the pin near 0.67 V
* (tt), close to XMNP's drain (NPG ~ 0.70 V), so the 2:1 copy holds over corners
XMREF IBIAS IBIAS VSS VSS sg13_lv_nmos w=6u l=2u ng=2
* 1 finger of the same 3 um / 2 um: 50 uA into the PMOS diode
XMNP NPG IBIAS VSS VSS sg13_lv_nmos w=3u l=2u ng=1
* PMOS diode, 50 uA: 10 x 5 um / 1 um, weak to moderate inversion (VDSAT ~0.14-0.17 V)
* so the copies keep VSD - VDSAT >= 50 mV at ss, -40 C, 1.14 V
XMPD NPG NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10
* feed of the M1 replica: 20 fingers of 6.25 um, 125 uA = I1/20 (I1 = 2.5 mA)
XMPR NG1I NPG VDD VDD sg13_lv_pmos w=125u l=1u ng=20
* feed of the M2 copy: 20 fingers, 100 uA
XMP2 NB2I NPG VDD VDD sg13_lv_pmos w=100u l=1u ng=20
* feed of the M4 copy: 10 fingers, 50 uA
XMP4 NB4I NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10

* --- VG1: replica of M1 (M1/20), 20 (R_s + R_Ls) in its source ------------------------------
* diode-connected through R_1R: VG1 = I1/20 x rrep + VGS1 = SRC1 + VGS1 (49 mV + 0.6 V at tt);
* one unit of M1 (w = 5 um, 2 fingers), 20 units in M1
XMR NG1D NG1I NRS VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* R_1R, 1.27 kohm: 125 uA drops 0.16 V, so the replica's drain sits near M1's VDS (about
* 0.45 V) rather than at its VGS; without it M1 ran 5 % below 20 x 125 uA
XR1R NG1I NG1D VSS rppd w=0.5u l=2.2u b=0
* 20 x (R_s + R_Ls) = 20 x (5.0 + 3.77 x 3.83) = 389 ohm: 125 uA x 389 ohm = 49 mV = SRC1;
* l = (389 - 2 x 17.5 ohm heads) x 2.006 um / 260 ohm/sq = 2.73 um; 2 um wide for matching
XRR NRS VSS VSS rppd w=2u l=2.73u b=0

* --- VB2: copy of M2 at M2's VDS ------------------------------------------------------------
* 1 finger of 0.76 um, l = 0.13 um at 100 uA copies M2 (14 x 2 um) at 4.0 mA; width set in
* simulation near M2's VDS (narrow-width effect: the plain ratio 0.70 um runs high)
XM2R NB2D NB2I VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1
* R_2R ~1.3 kohm: 100 uA drops about VGS2 - VDS2 (0.13 V), so XM2R's drain sits near M2's VDS
XR2R NB2I NB2D VSS rppd w=0.5u l=2.2u b=0

* --- VB4: copy of M4 at M4's VDS ------------------------------------------------------------
* 1 finger of 2.24 um, l = 0.3 um at 50 uA copies M4 (40 x 5 um, l = 0.3 um) at 5.0 mA; width
* set in simulation near M4's VDS
XM4R NB4D NB4I VSS VSS sg13_lv_nmos w=2.24u l=0.3u ng=1
* R_4R ~3.0 kohm: 50 uA drops about VGS4 - VDS4 (0.15 V), so XM4R's drain sits near M4's VDS
XR4R NB4I NB4D VSS rppd w=0.5u l=5.7u b=0

* --- VB3: diode stack for G3 ----------------------------------------------------------------
* 7.9 kohm from VDD: 11 uA at tt, 3.3 uA at ss_cold, 16 uA at ff_cold; a resistor, not a
* PMOS copy, because the stack top (1.11 V at ss_cold) leaves a PMOS feed no VSD at 1.14 V
XRB3 VDD NB3I VSS rppd w=0.5u l=15u b=0
* upper diode: 1 finger of 0.34 um, l = 0.13 um, 11 uA at tt (32 uA/um, half M3's density),
* its source lifted like M3's: VGS 0.71 V against VGS3 0.77 V at tt
XM3A NB3I NB3I NB3M VSS sg13_lv_nmos w=0.34u l=0.13u ng=1
* lower diode: 2 um, l = 0.5 um: with the upper one sets S3 = VB3 - VGS3 (M4's VDS); 2 um (not 4 um)
* lifts S3 so M4 keeps VDS - VDSAT >= 50 mV at ss_hot (52 mV) and ss_cold (76 mV)
XM3B NB3M NB3M VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* --- output filters: 2 kohm rppd + 5.05 pF cap_cmim, corner ~16 MHz, tau 10 ns, so the bias
* settles within about 0.3 us of power-up; at 3.1 GHz the cap is 10 ohm, so a copy's noise and
* supply ripple reach the gates 46 dB or more down. VG1 also has lna_cg's 10 pF bypass. --------
* 0.5 um x 3.84 um = 7.7 sq: 2.0 kohm with its heads; no DC current flows (gate loads only)
* each capacitor: one 58 x 58 um unit (5.05 pF, under the 5625 um2 unit limit)
XRF1 NG1I VG1 VSS rppd w=0.5u l=3.84u b=0
XCF1 VG1 VSS cap_cmim w=58u l=58u
XRF2 NB2I VB2 VSS rppd w=0.5u l=3.84u b=0
XCF2 VB2 VSS cap_cmim w=58u l=58u
XRF3 NB3I VB3 VSS rppd w=0.5u l=3.84u b=0
XCF3 VB3 VSS cap_cmim w=58u l=58u
XRF4 NB4I VB4 VSS rppd w=0.5u l=3.84u b=0
XCF4 VB4 VSS cap_cmim w=58u l=58u

.ends lna_bias
