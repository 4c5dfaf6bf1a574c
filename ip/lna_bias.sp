* lna_bias: bias generator of the watchband LNA (part of the drawn core lna_core).
*
* Ports: IBIAS  100 uA sunk from an external reference; the pin sits at one VGS of XMREF
*        VG1    gate of the common-gate M1 (lna_cg), from a replica of M1
*        VB2    bias of the gain stage's M2 (reaches M2's gate through R_b2 in lna_cs)
*        VB3    gate bias of the follower M3 (G3, through R_b3 in lna_sf), 1.04 V at tt
*        VB4    gate of the follower's sink M4 (lna_sf)
*        VDD VSS
*
* Structure: XMREF (l = 2 um NMOS diode) -> XMNP -> PMOS diode XMPD -> PMOS copies that feed
* one diode-connected copy per stage device. Every copy is held at the VDS of the device it
* biases, so each mirror ratio is a plain width ratio:
*   - VB2: M2 copy XM2R at 100 uA; R_2R drops (VGS2 - VDS2) so XM2R sits at M2's VDS (0.68 V).
*   - VB4: M4 copy XM4R at 50 uA; R_4R drops (VGS4 - VDS4) so XM4R sits at M4's VDS (0.40 V).
*   - VG1: replica XMR = M1/20 (nrep = M1's fingers / 20, same finger width and length) with
*          rrep = 20 (R_s + R_Ls) in its source, at I1/20 = 100 uA; its VDS (= VGS1) is close to
*          M1's 0.5-0.6 V.
*   - VB3: two diodes (an M3-like l = 0.13 um device over an l = 0.5 um device) fed from VDD by
*          rppd, so G3 - VGS3 (the follower's source, M4's VDS) tracks VGS over corners. With
*          lna_sf's M3 (50 x 2 um, VGS3 ~0.65 V at 3 mA) G3 sits near 1.04 V, not 0.9 V.
*          If M3 changes: XM3A width = (M3 width) x 21 uA / I3.
* Every output is low-passed by 2 kohm rppd + 5 pF cap_cmim (corner about 16 MHz). No
* output carries DC current, so the filters drop no DC voltage. There is no self-biased loop,
* so there is no start-up state.
*
* Scaling rules (for the integrator):
*   nrep = (M1 fingers)/20, finger width wrep = M1's finger width; XMR's l = M1's l (0.13 um).
*   rrep = 20 x (R_s + R_Ls); XRR's length follows from rrep (rppd 260 ohm/sq, 35 ohm.um/w
*          per end, weff = w + 6 nm); round it to the layout grid when drawing.
*   If M2 changes: XM2R width = (M2 width) x 100 uA / I2, corrected for the narrow-width
*          effect (1.04 um copies 12 x 2 um at a ratio of 25 here), and
*          R_2R = (VGS2 - VDS2) / 100 uA.
*   If M4 changes: XM4R width = (M4 width) x 50 uA / I4 (2.24 um copies 24 x 5 um at 60), and
*          R_4R = (VGS4 - VDS4) / 50 uA.
* Matched devices are separate instances (m= would share one mismatch draw).
* Currents at tt, 27 C, 1.2 V: reference 100 uA (external); XMPD 50, XMPR 101, XMP2 99,
* XMP4 51, XRB3 21 uA: 0.32 mA of bias.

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
* feed of the M1 replica: 20 fingers = 2 x XMPD, 100 uA = I1/20
XMPR NG1I NPG VDD VDD sg13_lv_pmos w=100u l=1u ng=20
* feed of the M2 copy: 20 fingers, 100 uA
XMP2 NB2I NPG VDD VDD sg13_lv_pmos w=100u l=1u ng=20
* feed of the M4 copy: 10 fingers, 50 uA
XMP4 NB4I NPG VDD VDD sg13_lv_pmos w=50u l=1u ng=10

* --- VG1: replica of M1 (M1/20), 20 (R_s + R_Ls) in its source ------------------------------
* diode-connected: VG1 = I1/20 x rrep + VGS1 = SRC1 + VGS1 (60 mV + 0.56 V at tt)
XMR NG1I NG1I NRS VSS sg13_lv_nmos w=5u l=0.13u ng=2 rfmode=1
* 20 x (R_s + R_Ls) = 20 x (5.0 + 30.2) = 704 ohm: 100 uA x 704 ohm = 70 mV = SRC1;
* l = (704 - 2 x 17.5 ohm heads) x 2.006 um / 260 ohm/sq = 5.16 um; 2 um wide for matching
XRR NRS VSS VSS rppd w=2u l=5.16u b=0

* --- VB2: copy of M2 at M2's VDS ------------------------------------------------------------
* 1 finger of 1.04 um, l = 0.13 um at 100 uA copies M2 (12 x 2 um) at 2.5 mA; width set in
* simulation at M2's VDS (narrow-width effect: the plain ratio 0.96 um gave +10 %)
XM2R NB2D NB2I VSS VSS sg13_lv_nmos w=1.04u l=0.13u ng=1
* R_2R ~1.3 kohm: 100 uA drops VGS2 - VDS2 = 0.81 - 0.68 V, so XM2R's drain sits at 0.69 V
XR2R NB2I NB2D VSS rppd w=0.5u l=2.2u b=0

* --- VB4: copy of M4 at M4's VDS ------------------------------------------------------------
* 1 finger of 2.24 um, l = 0.5 um at 50 uA copies M4 (24 x 5 um) at 3.0 mA; width set in
* simulation at M4's VDS
XM4R NB4D NB4I VSS VSS sg13_lv_nmos w=2.24u l=0.5u ng=1
* R_4R ~3.0 kohm: 50 uA drops VGS4 - VDS4 = 0.56 - 0.40 V, so XM4R's drain sits at 0.40 V
XR4R NB4I NB4D VSS rppd w=0.5u l=5.7u b=0

* --- VB3: diode stack for G3 ----------------------------------------------------------------
* 7.9 kohm from VDD: 21 uA at tt (8 uA at ss, -40 C, 1.14 V); a resistor, not a PMOS copy,
* because the stack top (1.07 V at ss, -40 C) leaves a PMOS feed no VSD at 1.14 V
XRB3 VDD NB3I VSS rppd w=0.5u l=15u b=0
* upper diode: 1 finger of 1 um, l = 0.13 um at 21 uA, near M3's density (3 mA in 50 x 2 um)
* and with its source lifted like M3's, so its VGS tracks VGS3 (~0.65 V at tt)
XM3A NB3I NB3I NB3M VSS sg13_lv_nmos w=1u l=0.13u ng=1
* lower diode: 4 um, l = 0.5 um like M4, ~0.39 V at 21 uA: sets S3 = VB3 - VGS3 (M4's VDS)
* near 0.37 V at tt and >= 0.33 V at the corners run
XM3B NB3M NB3M VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1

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
