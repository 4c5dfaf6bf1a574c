* lna_sf: source-follower output buffer
.subckt lna_sf D2 RFOUT VB4 VDDB VSS

* coupling, 2.0 pF
XCc2 D2 G3 cap_cmim w=36.5u l=36.5u

* R_b3: 9.8 kohm from VDDB
* G3 at the follower's own supply, so M3 runs at VDS = VGS and M4 keeps the headroom (F8).
XRb3 VDDB G3 VSS rppd w=0.5u l=19u b=0

* M3: 6.5 mA, 8 units of 5 x 2 um (80 um)
* below 6.5 mA the follower set the compression point (F14)
XM3_1 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_2 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_3 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_4 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_5 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_6 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_7 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
XM3_8 VDDB G3 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1

* M4: sink, 390 um of 7.5 um fingers, l = 0.2 um, 17 uA/um
* wide and short for a low VDSAT
XM4 S3 VB4 VSS VSS sg13_lv_nmos w=390u l=0.2u ng=52

* output block, 3.0 pF; bottom plate on the low-impedance RFOUT side
XCout S3 RFOUT cap_cmim w=44.7u l=44.7u

* estimated wire loads
XCwg3 G3 VSS cparasitic c=5f
XCws3 S3 VSS cparasitic c=15f
XCwo RFOUT VSS cparasitic c=10f

.ends lna_sf
