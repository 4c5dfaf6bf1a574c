* lna_sf: source-follower output buffer of the watchband LNA (drawn core part).
* Ports: D2 (CS output), RFOUT (to the 60 fF pad and 50 ohm), VB3 (M3 gate DC level from the
*        bias block's diode stack), VB4 (mirror gate for the sink M4), VDDB (follower supply,
*        its own RC filter), VSS.
.subckt lna_sf D2 RFOUT VB3 VB4 VDDB VSS
* C_c2: 2.0 pF, 36.5x36.5 um; about 25x the load at G3 (about 80 fF with wire and R_b3),
* divider loss about 0.35 dB;
* C_c2 R_b3 corner 8 MHz.
XCc2 D2 G3 cap_cmim w=36.5u l=36.5u
* R_b3: 9.8 kohm, 38 squares of 0.5 um; carries no DC, sets G3 = VB3.
XRb3 VB3 G3 VSS rppd w=0.5u l=19u b=0
* M3: 40 fingers of 2 um (80 um), l = 0.13 um, 5.0 mA (62 uA/um): gm3 33 mS (tt) with
* Cgd3 about 40 fF at G3 (0.5 fF/um); a wider M3 loads D2 more than it gains. Bulk at VSS,
* so VGS3 is about 0.77 V with its body effect and G3 sits at 1.12 V (tt). Drawn as 8 instances of
* 5 fingers: each RF-model instance carries a fixed gate and substrate resistance.
XM3_1 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_2 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_3 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_4 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_5 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_6 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_7 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_8 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
* M4: 40 fingers of 5 um (200 um), l = 0.3 um, 5.0 mA mirror sink (25 uA/um): the follower's
* current sets its compression (about 4 mA peak into 50 ohm before M3 starves); l = 0.3 um
* (not 0.5 um) lowers VDSAT so M4 keeps 50 mV of margin at ss_hot, while its r0 stays far
* above the 50 ohm load.
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=200u l=0.3u ng=40
* C_out: 3.0 pF, 44.7x44.7 um; 8.8 ohm at 6 GHz against 50 ohm (0.13 dB), 1.06 GHz corner,
* blocks supply ripple below 100 MHz; bottom plate on the low-impedance RFOUT side.
XCout S3 RFOUT cap_cmim w=44.7u l=44.7u
* estimated wire loads
XCwg3 G3 VSS cparasitic c=5f
XCws3 S3 VSS cparasitic c=15f
XCwo RFOUT VSS cparasitic c=10f
.ends lna_sf
