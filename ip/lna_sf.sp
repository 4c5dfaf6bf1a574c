* lna_sf: source-follower output buffer
.subckt lna_sf D2 RFOUT VB4 VDDB VSS

* coupling, 2.0 pF
XCc2 D2 G3 cap_cmim w=36.5u l=36.5u

* R_b3: 9.8 kohm from VDDB, so G3 sits at the follower's own supply
* M3 then runs at VDS = VGS and M4 takes all the headroom left; a diode stack hung from VDD
* carried 3-16 uA, tracked VGS3 badly and left M4 34 mV at ss_hot (F8). C_c2 with R_b3 filters
* VDDB ripple at G3 above 8 MHz.
XRb3 VDDB G3 VSS rppd w=0.5u l=19u b=0

* M3: 6.5 mA, 8 units of 5 x 2 um (80 um)
* 6.5 mA, not 5 mA: at 5 mA the follower set the compression point at ff_cold_low; above
* 6.5 mA the gain stage's input sets it (7.7 mA gained 0.2 dB).
XM3_1 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_2 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_3 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_4 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_5 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_6 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_7 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_8 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* M4: sink, 390 um of 7.5 um fingers, l = 0.2 um, 17 uA/um
* Wide and short for a low VDSAT: 86 mV over it at ss_hot (headroom bench).
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=390u l=0.2u ng=52

* output block, 3.0 pF; bottom plate on the low-impedance RFOUT side
XCout S3 RFOUT cap_cmim w=44.7u l=44.7u

* estimated wire loads
XCwg3 G3 VSS cparasitic c=5f
XCws3 S3 VSS cparasitic c=15f
XCwo RFOUT VSS cparasitic c=10f

.ends lna_sf
