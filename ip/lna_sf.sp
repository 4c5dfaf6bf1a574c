* lna_sf: source-follower output buffer of the watchband LNA (drawn core part).
* Ports: D2 (CS output), RFOUT (to the 60 fF pad and 50 ohm), VB3 (M3 gate DC level from the
*        bias block's diode stack), VB4 (mirror gate for the sink M4), VDDB (follower supply,
*        its own RC filter), VSS.
.subckt lna_sf D2 RFOUT VB3 VB4 VDDB VSS
* C_c2: 2.0 pF, 36.5x36.5 um; about 20x the load at G3 (about 98 fF with wire and R_b3),
* divider loss 0.42 dB at 6 GHz;
* C_c2 R_b3 corner 8 MHz.
XCc2 D2 G3 cap_cmim w=36.5u l=36.5u
* R_b3: 9.8 kohm, 38 squares of 0.5 um; carries no DC, sets G3 = VB3.
XRb3 VB3 G3 VSS rppd w=0.5u l=19u b=0
* M3: 50 x 2 um, l = 0.13 um, 3 mA: gm3 about 26 mS (gm/Id ~ 9); Cgd3 (~0.5 fF/um) dominates
* its input, Cgs3 is bootstrapped; wider buys little gain and costs CS bandwidth. Bulk at VSS,
* so VGS3 ~ 0.66 V with its body effect: G3 (VB3) near 1.05 V puts S3 near 0.38 V.
XM3 VDDB G3 S3 VSS sg13_lv_nmos w=100u l=0.13u ng=50 rfmode=1
* M4: 24 x 5 um, l = 0.5 um, 3.0 mA mirror sink (25 uA/um); the long l keeps gds4 small
* against the 50 ohm load; VDSAT about 0.26 V at tt: VDS - VDSAT 0.125 V at tt and 86 mV
* at ss, -40 C with G3 at 1.05 V.
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=120u l=0.5u ng=24
* C_out: 3.0 pF, 44.7x44.7 um; 8.8 ohm at 6 GHz against 50 ohm (0.13 dB), 1.06 GHz corner,
* blocks supply ripple below 100 MHz; bottom plate on the low-impedance RFOUT side.
XCout S3 RFOUT cap_cmim w=44.7u l=44.7u
* estimated wire loads
XCwg3 G3 VSS cparasitic c=5f
XCws3 S3 VSS cparasitic c=15f
XCwo RFOUT VSS cparasitic c=10f
.ends lna_sf
